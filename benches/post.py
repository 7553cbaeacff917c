#!/usr/bin/env python3
"""Figures of the plain macro benches, from the waveforms that their decks write."""

import argparse
import os
import re
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from simulate import RDATA_NETS, SimulationError, count_word_lost, parse_wrdata, sample  # noqa: E402
from stimulus import (  # noqa: E402
    BITS, PERIOD_NS, POWER_PROGRAMS, READ_EDGES, READS, edge_ns, hold_program, power_program, releases,
    vector_text, wake_program,
)

SAMPLE_BEFORE_EDGE_NS = 0.3
LEAST_LAG_NS = 0.5
LAG = re.compile(r"^lag_ns\s*=\s*([-+0-9.eE]+)", re.MULTILINE)
READ_PATH = ["clk", "xdut.rwl0", "xdut.rwl15", "xdut.rbl0", "xdut.sae", "xdut.xcol0.xsense_set_b",
             "xdut.xcol0.xsense_reset_b", "xdut.dout0", "rdata0"]
READ_RBL = ["clk", "xdut.sae"] + [f"xdut.rbl{bit}" for bit in range(BITS)]
READ0_FALL = 0.6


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


def read_access(columns, vdd, reads=READS):
    """Worst clock to settled RDATA over the reads, each a program edge and the word it returns."""
    times = [time * 1e9 for time in columns[0]]
    clock, outputs = columns[1], columns[2:]
    worst = 0.0
    values = reads
    for edge in values:
        start = clock_edge(times, clock, vdd, edge)
        end = edge_ns(edge + 1) - SAMPLE_BEFORE_EDGE_NS
        for bit in range(BITS):
            expected = (values[edge] >> bit) & 1
            settled = settled_at(times, outputs[bit], expected, vdd, start, end)
            if settled == start:
                raise SimulationError(f"bit {bit} did not switch at edge {edge}")
            worst = max(worst, settled - start)
    return worst


def first_crossing(times, values, level, start, end, rising=None):
    for at, direction in crossings(times, values, level):
        if start <= at <= end and (rising is None or (direction > 0) == rising):
            return at
    raise SimulationError(f"no crossing of {level:.3f} V between {start:.2f} and {end:.2f} ns")


def sense_timing(columns, vdd, edges=READ_EDGES):
    """Worst over the reads of SAE's 10 to 90 % rise, of SAE at 50 % to the StrongARM's decision
    (set_b and reset_b VDD/2 apart), and of that decision to DOUT at 50 %, from bench read's
    probes of column 0."""
    times = [time * 1e9 for time in columns[0]]
    clock, sae, set_b, reset_b, dout = columns[1], columns[5], columns[6], columns[7], columns[8]
    split = [abs(reset - set) for reset, set in zip(reset_b, set_b)]
    rise = decision = output = 0.0
    for edge in edges:
        start = clock_edge(times, clock, vdd, edge)
        end = start + PERIOD_NS / 2
        low = first_crossing(times, sae, 0.1 * vdd, start, end, rising=True)
        middle = first_crossing(times, sae, 0.5 * vdd, low, end, rising=True)
        high = first_crossing(times, sae, 0.9 * vdd, middle, end, rising=True)
        decided = first_crossing(times, split, 0.5 * vdd, low, end, rising=True)
        switched = first_crossing(times, dout, 0.5 * vdd, decided, end)
        rise = max(rise, high - low)
        decision = max(decision, decided - middle)
        output = max(output, switched - decided)
    return rise, decision, output


def read0_slack(columns, vdd, reads=READS):
    """Smallest time over the reads from the last read-0 RBL at 0.6 VDD to SAE at VDD/2, with
    the column and the edge that set it."""
    times = [time * 1e9 for time in columns[0]]
    clock, sae, lines = columns[1], columns[2], columns[3:]
    worst = None
    for edge, word in reads.items():
        start = clock_edge(times, clock, vdd, edge)
        end = start + PERIOD_NS / 2
        fired = first_crossing(times, sae, 0.5 * vdd, start, end, rising=True)
        fallen = {bit: first_crossing(times, lines[bit], READ0_FALL * vdd, start, end, rising=False)
                  for bit in range(BITS) if not (word >> bit) & 1}
        if not fallen:
            raise SimulationError(f"the read at edge {edge} has no read-0 column")
        column = max(fallen, key=fallen.get)
        slack = fired - fallen[column]
        if worst is None or slack < worst[0]:
            worst = (slack, column, edge)
    if worst is None:
        raise SimulationError("no read to time")
    return worst


def pin_setup(columns, vdd, levels):
    """Smallest time from a pin's crossing of VDD/2 to the CLK rise at the macro that samples
    the new level, over the edges where the program changes the pin, with the pin and the edge.
    `levels` holds each pin's level at every program edge, in the order of the columns."""
    times = [time * 1e9 for time in columns[0]]
    clock, pins = columns[1], columns[2:]
    if len(pins) != len(levels):
        raise SimulationError(f"{len(pins)} pin waveforms for {len(levels)} pins")
    worst = None
    for pin, (wave, level) in enumerate(zip(pins, levels)):
        for edge in range(1, len(level)):
            if level[edge] == level[edge - 1]:
                continue
            launched = clock_edge(times, clock, vdd, edge - 1)
            sampled = clock_edge(times, clock, vdd, edge)
            changed = first_crossing(times, wave, 0.5 * vdd, launched, sampled, rising=bool(level[edge]))
            if worst is None or sampled - changed < worst[0]:
                worst = (sampled - changed, pin, edge)
    if worst is None:
        raise SimulationError("the program never changes the pins")
    return worst


def release_times(times, sleep_pin, vdd, program):
    """SLEEP's falling crossing at the macro after each release edge of the program."""
    falls = [at for at, direction in crossings(times, sleep_pin, vdd / 2) if direction < 0]
    expected = releases(program)
    if len(falls) != len(expected):
        raise SimulationError(f"SLEEP fell {len(falls)} times, {len(expected)} expected")
    for at, (edge, _) in zip(falls, expected):
        if not edge_ns(edge) < at < edge_ns(edge + 1):
            raise SimulationError(f"SLEEP fell at {at:.2f} ns, not just after edge {edge}")
    return falls


def wake(columns, vdd, program):
    """Release to valid RDATA for each release of the program, and the peak supply and footer
    currents between the first release and the first access after it."""
    times = [time * 1e9 for time in columns[0]]
    clock, sleep_pin, supply, footer, outputs = columns[1], columns[2], columns[3], columns[4], columns[5:]
    delays = []
    for release, (_, edge) in zip(release_times(times, sleep_pin, vdd, program), releases(program)):
        first = clock_edge(times, clock, vdd, edge)
        end = edge_ns(edge + 1) - SAMPLE_BEFORE_EDGE_NS
        word = program[edge].expect
        valid = max(settled_at(times, outputs[bit], (word >> bit) & 1, vdd, first, end) for bit in range(BITS))
        delays.append(valid - release)
        if len(delays) == 1:
            window = [index for index, time in enumerate(times) if release <= time <= first]
    if not window:
        raise SimulationError("no current samples in the wake window")
    peak_ma = max(-supply[index] for index in window) * 1e3
    footer_ma = max(abs(footer[index]) for index in window) * 1e3
    return delays, peak_ma, footer_ma


def peak_instant(columns, vdd, program):
    """Where the supply peak of the first wake falls: its time after the CLK rise at w, and the
    footer's current at that instant, which tells the discharge of VSS_P from the switching
    that follows the clamps' release."""
    times = [time * 1e9 for time in columns[0]]
    clock, supply, footer = columns[1], columns[3], columns[4]
    release, (edge, access) = release_times(times, columns[2], vdd, program)[0], releases(program)[0]
    wake_edge = clock_edge(times, clock, vdd, edge + 1)
    first = clock_edge(times, clock, vdd, access)
    window = [index for index, time in enumerate(times) if release <= time <= first]
    if not window:
        raise SimulationError("no current samples in the wake window")
    peak = max(window, key=lambda index: -supply[index])
    return times[peak] - wake_edge, abs(footer[peak]) * 1e3


def summarize_wake(delays):
    """The wake from the sleep point, and the worst of the withdrawn entries after it."""
    return delays[0], max(delays[1:])


def power_program_of(vectors):
    """The name of the power program whose vector file this is."""
    for name in POWER_PROGRAMS:
        if vector_text(power_program(name)) == vectors:
            return name
    raise SimulationError("the power vectors match none of the power programs; run benches/stimulus.py again")


def program_lost(columns, program, vdd):
    """Bits of every expected read that RDATA did not show just before the next edge."""
    times = [time * 1e9 for time in columns[0]]
    lost = 0
    for edge, cycle in enumerate(program):
        if cycle.expect is None:
            continue
        at = edge_ns(edge + 1) - SAMPLE_BEFORE_EDGE_NS
        voltages = [sample(times, column, at) for column in columns[-BITS:]]
        if any(value is None for value in voltages):
            raise SimulationError(f"the run ended before the read at edge {edge} was sampled")
        lost += count_word_lost(voltages, cycle.expect, vdd)
    return lost


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["read", "hold", "wake", "power"])
    args = parser.parse_args()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    if args.bench == "read":
        columns = parse_wrdata((folder / "read_waves.txt").read_text(), ["clk"] + RDATA_NETS)
        print(f"access_ns = {read_access(columns, vdd):.4f}")
        path = parse_wrdata((folder / "read_path.txt").read_text(), READ_PATH)
        rise, decision, output = sense_timing(path, vdd)
        print(f"sae_rise_ns = {rise:.4f}")
        print(f"sense_decision_ns = {decision:.4f}")
        print(f"sense_output_ns = {output:.4f}")
        slack, column, edge = read0_slack(parse_wrdata((folder / "read_rbl.txt").read_text(), READ_RBL), vdd)
        print(f"read0_slack_ns = {slack:.4f}")
        print(f"read0_slack_column = {column}")
        print(f"read0_slack_edge = {edge}")
    elif args.bench == "hold":
        match = LAG.search((folder / "run.log").read_text(errors="replace"))
        if not match:
            raise SimulationError("the deck's log has no lag_ns")
        lag = float(match.group(1))
        if lag < LEAST_LAG_NS:
            raise SimulationError(f"the macro clock lags by {lag:.3f} ns, under the {LEAST_LAG_NS} ns that the bench must apply")
        columns = parse_wrdata((folder / "hold_waves.txt").read_text(), ["clk"] + RDATA_NETS)
        print(f"bits_lost = {program_lost(columns, hold_program(), vdd)}")
    elif args.bench == "power":
        name = power_program_of(pathlib.Path("build/vectors/power.vec").read_text())
        print(f"post: power program {name}", file=sys.stderr)
        columns = parse_wrdata((folder / "power_waves.txt").read_text(), ["clk"] + RDATA_NETS)
        lost = program_lost(columns, power_program(name), vdd)
        print(f"bits_lost = {lost}")
        if lost:
            raise SimulationError(f"the power program read back {lost} wrong bits, so its current is not an access's")
    else:
        names = ["clk", "sleep", "i(vmacro)", "footer_a"] + RDATA_NETS
        columns = parse_wrdata((folder / "wake_waves.txt").read_text(), names, vectors=["footer_a"])
        delays, peak_ma, footer_ma = wake(columns, vdd, wake_program())
        wake_ns, abort_ns = summarize_wake(delays)
        print(f"wake_ns = {wake_ns:.3f}")
        print(f"abort_ns = {abort_ns:.3f}")
        for index, delay in enumerate(delays[1:], start=1):
            print(f"abort{index}_ns = {delay:.3f}")
        print(f"peak_ma = {peak_ma:.3f}")
        print(f"footer_peak_ma = {footer_ma:.3f}")
        peak_after_ns, footer_at_peak_ma = peak_instant(columns, vdd, wake_program())
        print(f"peak_after_w_ns = {peak_after_ns:.3f}")
        print(f"footer_at_peak_ma = {footer_at_peak_ma:.3f}")

if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OSError, KeyError, ValueError) as error:
        print(f"post: {error}", file=sys.stderr)
        sys.exit(1)
