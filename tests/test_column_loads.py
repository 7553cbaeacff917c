import pathlib

import pytest

from stimulus import COLUMN_WIRE_FF, column_loads_text

ROOT = pathlib.Path(__file__).resolve().parent.parent


def wiring(text):
    """Capacitors of the loads by net, in fF."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("cwire_"):
            assert fields[2] == "VSS" and fields[3].endswith("f")
            found[fields[1]] = float(fields[3][:-1])
    return found


def test_fifteen_columns_carry_their_extracted_wiring():
    found = wiring(column_loads_text())
    assert set(found) == {"WWL0", "RWL0", "WWL1", "RWL1", "PCH_B", "SAE", "VREF"}
    assert found["SAE"] == pytest.approx(15 * 8.455)
    for net, value in found.items():
        assert value == pytest.approx(15 * COLUMN_WIRE_FF[net])


def test_column_count_scales_the_wiring():
    assert wiring(column_loads_text(7))["SAE"] == pytest.approx(7 * 8.455)
    assert wiring(column_loads_text(7))["PCH_B"] < wiring(column_loads_text())["PCH_B"]


def test_loads_without_wires_leave_them_to_the_bench():
    text = column_loads_text(14, wires=False)
    assert not wiring(text)
    assert "rf_wire_columns" not in text
    assert text.count("rf_sense") == 14


def test_checked_in_loads_match_the_generator():
    text = (ROOT / "benches/rf_column_loads.spice").read_text()
    assert text == column_loads_text()
    assert "build/" not in text
