#!/usr/bin/env python3
"""Types out a copy of the macro whose blocks draw from supplies of their own, for the split
of the active power by block (bench power_split, outside CI)."""

import re

from sleep_split import main

# instance name, and the supply that it moves to; the first match wins
BLOCKS = [
    (re.compile(r"^xseq "), "VDD_SEQ"),
    (re.compile(r"^x(we|re|waddr\d+|raddr\d+|wdata\d+)_hold\d "), "VDD_HOLD"),
    (re.compile(r"^x(we|re)_(gate|latch) |^x(wa|ra|wd)_latch\d+ "), "VDD_LATCH"),
    (re.compile(r"^xaon_(clk_gate|clk|gate|gate_latch|gate_latch_b) |^xclk_"), "VDD_CLOCK"),
    (re.compile(r"^xdly\d |^xwen\d "), "VDD_PULSE"),
    (re.compile(r"^x[wr]_(ainv|pa|pb|row)\d+ "), "VDD_DECODE"),
    (re.compile(r"^x[wr]_wl\d+ "), "VDD_WORDLINE"),
    (re.compile(r"^xsae(_row|_wl|_replica|_tap\d+|_b|\d+) "), "VDD_SENSE_TIMING"),
    (re.compile(r"^xcol\d+ "), "VDD_COLUMN"),
    (re.compile(r"^xdrv\d+ "), "VDD_DRIVER"),
    (re.compile(r"^xaon_(iso\d+|valid\w*|rdata_en) "), "VDD_OUTPUT"),
    (re.compile(r"^xaon_"), "VDD_AON"),
]


if __name__ == "__main__":
    main(__doc__, "rf16x16_power_split.spice", BLOCKS, "benches/power_split.py")
