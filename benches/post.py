#!/usr/bin/env python3
"""Figures of the plain macro benches, from the waveforms that their decks write."""

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from simulate import RDATA_NETS, SimulationError, parse_wrdata, sample  # noqa: E402
from stimulus import BITS, CHECKERBOARD, READ_EDGES, WAKE_EDGE, edge_ns  # noqa: E402

SAMPLE_BEFORE_EDGE_NS = 0.3


def crossings(times, values, threshold):
    """Times where a waveform crosses a threshold, with their direction (+1 rising)."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - threshold, values[index] - threshold
        if before < 0 <= after or before >= 0 > after:
            fraction = before / (before - after)
            found.append((times[index - 1] + fraction * (times[index] - times[index - 1]), 1 if after >= 0 else -1))
    return found


def clock_edge(times, clock, vdd, edge):
    """The bench clock's rising crossing of vdd/2 that belongs to a program edge."""
    nominal = edge_ns(edge)
    for at, direction in crossings(times, clock, vdd / 2):
        if direction > 0 and nominal - 0.5 <= at <= nominal + 1.0:
            return at
    raise SimulationError(f"no clock rise near {nominal:.1f} ns")


def settled_at(times, values, expected_bit, vdd, start, end):
    """When a bit last took its expected level before `end`, never earlier than `start`."""
    level = vdd / 2
    at_end = sample(times, values, end)
    if at_end is None or (at_end > level) != bool(expected_bit):
        raise SimulationError(f"output not at {expected_bit} by {end:.2f} ns")
    last = start
    for at, direction in crossings(times, values, level):
        if start < at <= end and (direction > 0) == bool(expected_bit):
            last = at
    return last


def read_access(columns, vdd):
    times = [time * 1e9 for time in columns[0]]
    clock, outputs = columns[1], columns[2:]
    worst = 0.0
    values = {READ_EDGES[0]: 0xFFFF, READ_EDGES[1]: 0x0000}
    for edge in READ_EDGES:
        start = clock_edge(times, clock, vdd, edge)
        end = edge_ns(edge + 1) - SAMPLE_BEFORE_EDGE_NS
        for bit in range(BITS):
            expected = (values[edge] >> bit) & 1
            settled = settled_at(times, outputs[bit], expected, vdd, start, end)
            if settled == start:
                raise SimulationError(f"bit {bit} did not switch at edge {edge}")
            worst = max(worst, settled - start)
    return worst


def wake(columns, vdd):
    times = [time * 1e9 for time in columns[0]]
    clock, sleep_pin, current, outputs = columns[1], columns[2], columns[3], columns[4:]
    releases = [at for at, direction in crossings(times, sleep_pin, vdd / 2) if direction < 0]
    if len(releases) != 1:
        raise SimulationError(f"SLEEP fell {len(releases)} times, once expected")
    release = releases[0]
    first = clock_edge(times, clock, vdd, WAKE_EDGE + 2)
    end = edge_ns(WAKE_EDGE + 3) - SAMPLE_BEFORE_EDGE_NS
    valid = max(settled_at(times, outputs[bit], (CHECKERBOARD[0] >> bit) & 1, vdd, first, end) for bit in range(BITS))
    window = [-value for time, value in zip(times, current) if release <= time <= first]
    if not window:
        raise SimulationError("no current samples in the wake window")
    return valid - release, max(window) * 1e3


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["read", "wake"])
    args = parser.parse_args()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    if args.bench == "read":
        columns = parse_wrdata((folder / "read_waves.txt").read_text(), ["clk"] + RDATA_NETS)
        print(f"access_ns = {read_access(columns, vdd):.4f}")
    else:
        names = ["clk", "sleep", "i(vmacro)"] + RDATA_NETS
        columns = parse_wrdata((folder / "wake_waves.txt").read_text(), names)
        wake_ns, peak_ma = wake(columns, vdd)
        print(f"wake_ns = {wake_ns:.3f}")
        print(f"peak_ma = {peak_ma:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OSError, KeyError, ValueError) as error:
        print(f"post: {error}", file=sys.stderr)
        sys.exit(1)
