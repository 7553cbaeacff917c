import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from simulate import SimulationError  # noqa: E402

VDD = 1.8

# block measures in seconds and amperes, as the decks print them
CONTROL = {
    "clock_at": 1.0e-9, "wordline_at": 1.7e-9, "enable_at": 2.6e-9,
    "one_at": 3.1e-9, "zero_at": 3.2e-9, "rdata_one_at": 3.3e-9, "rdata_zero_at": 3.35e-9,
}
# 20 uA over 0.9 ns for a 0.72 V swing is 25 fF
BITLINE = {"read_a": -150e-6, "top_at": 1.0e-9, "bottom_at": 1.9e-9}


def test_terms_known_answer():
    terms = model.terms_from(CONTROL, BITLINE, VDD)
    assert terms.clock_wordline_ns == pytest.approx(0.7)
    assert terms.sense_enable_ns == pytest.approx(1.6)
    assert terms.c_rbl_ff == pytest.approx(25.0)
    assert terms.i_read_ua == pytest.approx(150.0)
    assert terms.swing_v == pytest.approx(0.72)
    assert terms.bitline_ns == pytest.approx(25.0 * 0.72 / 150.0)
    # the worse of the two decisions and of the two output edges
    assert terms.latch_ns == pytest.approx(0.6)
    assert terms.output_ns == pytest.approx(0.2)


def test_terms_refuse_a_wrong_sign():
    with pytest.raises(SimulationError):
        model.terms_from(CONTROL, {**BITLINE, "read_a": 150e-6}, VDD)
    with pytest.raises(SimulationError):
        model.terms_from({**CONTROL, "enable_at": 0.5e-9}, BITLINE, VDD)


def test_measures_missing_or_out_of_range():
    text = "clock_at = 1.0e-09\nwordline_at = 1.7e-09\n"
    assert model.measured(text, ["clock_at"]) == {"clock_at": 1.0e-9}
    with pytest.raises(SimulationError):
        model.measured(text, ["clock_at", "enable_at"])
    with pytest.raises(SimulationError):
        model.measured("clock_at = 3.5\n", ["clock_at"])


LOG = "bitline_ns = 0.1200\nsense_ns = 1.6000\nmodel_access_ns = 2.4000\nviolations = 0\nerrors = 0\nfinished\n"


def test_model_log_known_answer():
    found = model.parse_model_log(LOG)
    assert found["model_access_ns"] == 2.4 and found["sense_ns"] == 1.6


@pytest.mark.parametrize("text", [
    LOG.replace("finished\n", ""),
    LOG.replace("model_access_ns = 2.4000\n", ""),
    LOG.replace("model_access_ns = 2.4000", "model_access_ns = 2.4x00"),
    LOG.replace("violations = 0", "violations = 2"),
    LOG.replace("errors = 0", "errors = 1"),
    "",
])
def test_model_log_garbled(text):
    with pytest.raises(SimulationError):
        model.parse_model_log(text)


def test_error_pct_both_orders():
    assert model.error_pct(2.2, 2.0) == pytest.approx(10.0)
    assert model.error_pct(1.8, 2.0) == pytest.approx(10.0)
    with pytest.raises(SimulationError):
        model.error_pct(2.0, 0.0)


@pytest.mark.parametrize("enable, wordline, expected", [
    # SAE from the chain arrives after the bitline has developed
    (1.6, 0.7, 1.6 + 0.6 + 0.2),
    # the bitline is the later input of the latch
    (0.5, 0.7, 0.7 + 25.0 * 0.72 / 150.0 + 0.6 + 0.2),
])
def test_model_access_in_icarus(tmp_path, enable, wordline, expected):
    terms = model.Terms(
        clock_wordline_ns=wordline, sense_enable_ns=enable, c_rbl_ff=25.0, i_read_ua=150.0,
        swing_v=0.72, latch_ns=0.6, output_ns=0.2,
    )
    found = model.run_model(tmp_path, terms)
    assert found["model_access_ns"] == pytest.approx(expected, abs=0.002)


EXTRACTED = """.subckt rf_cell A B
C0 SAE VSS 1e-15
.ends rf_cell
.subckt rf_column RWL5 PCH_B SAE VREF VSS
C0 SAE VSS 2e-15
C1 x1_n SAE 0.5e-15
C2 RWL5 VSS 1.5e-15
C3 PCH_B RWL5 0.25e-15
C4 VREF VSS 3e-15
.ends rf_column
"""


def test_wiring_loads_known_answer():
    lines = model.wiring_loads(EXTRACTED, 14)
    values = {line.split()[1]: float(line.split()[3]) for line in lines}
    # a capacitor between two of the nets counts on both, and other subcircuits not at all
    assert values["sae"] == pytest.approx(14 * 2.5e-15)
    assert values["rwl5"] == pytest.approx(14 * 1.75e-15)
    assert values["pch_b"] == pytest.approx(14 * 0.25e-15)
    assert values["vref"] == pytest.approx(14 * 3e-15)


def test_wiring_loads_garbled_or_missing():
    with pytest.raises(SimulationError):
        model.wiring_loads(EXTRACTED.replace("3e-15", "3q-15"), 14)
    with pytest.raises(SimulationError):
        model.wiring_loads(EXTRACTED.replace("C4 VREF VSS 3e-15\n", ""), 14)
    with pytest.raises(SimulationError):
        model.wiring_loads("", 14)


@pytest.mark.parametrize("launch, violated", [(0.4, False), (9.0, True)])
def test_model_checks_input_setup(tmp_path, launch, violated):
    # inputs launched 1.0 ns before the rise miss the setup of every synchronous input
    image = tmp_path / "access.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-s", "tb_model_access", "-o", str(image), f"-Ptb_model_access.LAUNCH={launch}"]
        + [str(ROOT / source) for source in model.MODEL_SOURCES],
        check=True, timeout=60,
    )
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    count = int(re.search(r"^violations = (\d+)$", result.stdout, re.M).group(1))
    assert (count > 0) == violated, result.stdout
    if violated:
        assert "RADDR setup violation" in result.stdout
