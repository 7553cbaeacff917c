import re

import pytest

import read_setup
from simulate import ROOT, SimulationError

PORTS = ["RADDR", "WADDR", "WDATA", "WE", "RE", "SLEEP"]


def readme_ports():
    """Setup and hold of each input by corner, from the README's table."""
    text = (ROOT / "README.md").read_text()
    header = re.search(r"(?m)^\| Input \|.*\|$", text)
    columns = [cell.strip() for cell in header.group(0).strip("|").split("|")]
    table = {}
    for port in PORTS:
        row = re.compile(rf"(?m)^\| {port} \|.*\|$").search(text, header.end()).group(0)
        cells = [cell.strip() for cell in row.strip("|").split("|")]
        table[port] = {column: float(cell) for column, cell in zip(columns[1:], cells[1:])}
    return table


def model_parameter(name):
    text = (ROOT / "model/rf16x16_model.sv").read_text()
    return float(re.search(rf"parameter real {name}\s*=\s*(-?[0-9.]+)", text).group(1))


@pytest.mark.parametrize("port", PORTS)
def test_model_checks_are_the_worst_corner_of_the_readme(port):
    figures = readme_ports()[port]
    setups = [value for column, value in figures.items() if column.startswith("Setup")]
    holds = [value for column, value in figures.items() if column.startswith("Hold")]
    assert len(setups) == len(holds) == 3
    assert model_parameter(f"T_SETUP_{port}") == max(setups)
    assert model_parameter(f"T_HOLD_{port}") == max(holds)


def test_bench_reads_the_model_setup():
    assert read_setup.model_setup("raddr") == model_parameter("T_SETUP_RADDR")
    assert read_setup.model_setup("re") == model_parameter("T_SETUP_RE")


def test_missing_parameter_fails(monkeypatch, tmp_path):
    garbled = tmp_path / "model.sv"
    garbled.write_text("parameter real T_SETUP_RE = ;\n")
    monkeypatch.setattr(read_setup, "MODEL", garbled)
    with pytest.raises(SimulationError, match="T_SETUP_RE"):
        read_setup.model_setup("re")
