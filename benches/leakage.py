#!/usr/bin/env python3
"""Sleep current: the macro's measured current plus the sequencer's leakage from the kit's Liberty.

d_cosim draws no supply current, so the sequencer's share is estimated from the
synthesized cell list and each cell's cell_leakage_power at the nearest Liberty
corner.
"""

import argparse
import json
import os
import pathlib
import re
import sys

LIBERTY = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNER_LIBERTY = {
    "tt": "sky130_fd_sc_hd__tt_025C_1v80.lib",
    "ss_cold": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "ff_hot": "sky130_fd_sc_hd__ff_100C_1v95.lib",
}
CELLS = pathlib.Path(__file__).resolve().parent.parent / "build/rtl/rf_sleep_sequencer_synth.json"
MEASURE = re.compile(r"^\s*macro_a\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


class EstimateError(RuntimeError):
    pass


def cell_counts(netlist):
    """Cell types and counts of the top module of a Yosys JSON netlist."""
    modules = netlist.get("modules", {})
    tops = [module for module in modules.values() if module.get("attributes", {}).get("top")]
    if len(tops) != 1:
        raise EstimateError("the netlist has no single top module")
    counts = {}
    for cell in tops[0].get("cells", {}).values():
        counts[cell["type"]] = counts.get(cell["type"], 0) + 1
    if not counts:
        raise EstimateError("the sequencer netlist holds no cells")
    return counts


def leakage_nw(liberty_text, cell):
    """cell_leakage_power of one cell, in the library's unit (nW for sky130_fd_sc_hd)."""
    start = liberty_text.find(f'cell ("{cell}")')
    if start < 0:
        raise EstimateError(f"{cell} is not in the Liberty file")
    following = liberty_text.find("\n    cell (", start + 1)
    body = liberty_text[start : following if following > 0 else len(liberty_text)]
    match = re.search(r"cell_leakage_power\s*:\s*([-+0-9.eE]+)", body)
    if not match:
        raise EstimateError(f"{cell} has no cell_leakage_power")
    return float(match.group(1))


def sequencer_na(counts, liberty_text, vdd):
    if "leakage_power_unit : \"1nW\"" not in liberty_text:
        raise EstimateError("the Liberty file does not give leakage in nW")
    total = sum(number * leakage_nw(liberty_text, cell) for cell, number in counts.items())
    return total / vdd


def macro_na(log_text):
    match = MEASURE.search(log_text)
    if not match:
        raise EstimateError("the deck's log has no macro_a measure")
    return -float(match.group(1)) * 1e9


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    vdd = float(os.environ["SIGNOFF_VDD"])
    if corner not in CORNER_LIBERTY:
        raise EstimateError(f"no Liberty corner is mapped for {corner!r}; mapped: {', '.join(CORNER_LIBERTY)}")
    counts = cell_counts(json.loads(CELLS.read_text()))
    liberty_text = (LIBERTY / CORNER_LIBERTY[corner]).read_text()
    sequencer = sequencer_na(counts, liberty_text, vdd)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    macro = macro_na((folder / "run.log").read_text(errors="replace"))
    print(f"sequencer_na = {sequencer:.4f}")
    print(f"sleep_na = {macro + sequencer:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (EstimateError, OSError, KeyError, ValueError) as error:
        print(f"leakage: {error}", file=sys.stderr)
        sys.exit(1)
