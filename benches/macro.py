#!/usr/bin/env python3
"""Whole-macro function bench: checkerboard and inverse, sleep entry, wake from the sleep point.

The wake phase starts from an operating point taken with SLEEP high and RST_N
low, from the storage voltages that the entry phase ended with, so a word lost
on entry stays lost.
"""

import argparse
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import simulate  # noqa: E402
from stimulus import (  # noqa: E402
    BITS,
    CHECKERBOARD,
    INVERSE,
    PERIOD_NS,
    WORDS,
    Cycle,
    edge_ns,
    read_order,
    reset_then_wake,
)


ENTRY_WRITE_WORD = 3
READY_LOW_WORDS = (6, 9)
TAIL_NS = 15.0

# the bench reads only bits, each 0.3 ns before an edge, so its time step may follow twice
# the default truncation error and twice the default relative tolerance, which cut a whole
# macro run by about a third
OPTIONS = "method=gear xtrtol=14 reltol=2e-3"


def entry_pattern():
    """What the array holds after the entry: the inverse, with the word written at edge s restored."""
    pattern = list(INVERSE)
    pattern[ENTRY_WRITE_WORD] = CHECKERBOARD[ENTRY_WRITE_WORD]
    return pattern


def phase_one():
    program = reset_then_wake()

    # each checkerboard word is written while the word written before it is read
    program.append(Cycle(we=1, waddr=0, wdata=CHECKERBOARD[0], label="write 0"))
    for word in range(1, WORDS):
        program.append(read_and_write(word - 1, CHECKERBOARD, word, CHECKERBOARD))
    last = WORDS - 1
    program.append(Cycle(re=1, raddr=last, expect=CHECKERBOARD[last], label=f"read {last}"))

    # RDATA must hold through an idle and a write-only cycle after a read
    program.append(Cycle(hold=CHECKERBOARD[last], label="idle after read"))
    program.append(
        Cycle(we=1, waddr=0, wdata=INVERSE[0], hold=CHECKERBOARD[last], label="write 0 after read")
    )

    # then the inverse in the same way
    for word in range(1, WORDS):
        program.append(read_and_write(word - 1, INVERSE, word, INVERSE))

    # the last inverse read is accepted at the entry edge s, with a write on another word
    entry = read_and_write(last, INVERSE, ENTRY_WRITE_WORD, CHECKERBOARD)
    entry.sleep, entry.label = 1, "entry s"
    program.append(entry)
    program.append(Cycle(sleep=1, label="entry s+1"))
    program.append(Cycle(sleep=1, label="entry s+2"))
    return program


def read_and_write(read_word, read_pattern, write_word, write_pattern):
    return Cycle(
        re=1,
        raddr=read_word,
        expect=read_pattern[read_word],
        we=1,
        waddr=write_word,
        wdata=write_pattern[write_word],
        label=f"read {read_word}, write {write_word}",
    )


def phase_two():
    pattern = entry_pattern()
    program = [Cycle(rst_n=0, sleep=1, label="sleep point"), Cycle(sleep=1, label="asleep")]
    # writes offered while READY is low must change nothing
    program.append(Cycle(we=1, waddr=READY_LOW_WORDS[0], wdata=0x0F0F, label="wake w"))
    program.append(Cycle(we=1, waddr=READY_LOW_WORDS[1], wdata=0xF0F0, label="wake w+1"))
    program += [
        Cycle(re=1, raddr=word, expect=pattern[word], label=f"read {word}") for word in read_order(1)
    ]
    program.append(Cycle(label="idle"))
    return program


def duty_percent(text):
    try:
        duty = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"duty cycle '{text}' is not a number of percent") from None
    if not 10 <= duty <= 90:
        raise argparse.ArgumentTypeError(f"duty cycle {duty:g} % is outside 10 to 90 %")
    return duty


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--duty", type=duty_percent, default=50.0, help="CLK high time in percent of the period")
    args = parser.parse_args()
    high_ns = PERIOD_NS * args.duty / 100

    env = simulate.Environment.from_signoff()
    pattern = entry_pattern()

    first = phase_one()
    stop_edge = len(first) - 1
    first_run = simulate.MacroRun(
        env,
        name="entry",
        program=first,
        clock_stop_edge=stop_edge,
        stop_ns=edge_ns(stop_edge) + TAIL_NS,
        save_storage=True,
        options=OPTIONS,
        high_ns=high_ns,
    )
    first_result = first_run.run()
    storage = first_result.storage
    entry_lost = simulate.count_storage_lost(storage, pattern, env.vdd)

    second = phase_two()
    second_run = simulate.MacroRun(
        env,
        name="wake",
        program=second,
        stop_ns=edge_ns(len(second) - 1) + PERIOD_NS / 2,
        holds=storage.sleep_holds(),
        sleep_point=True,
        # VSS_P settles through leakage alone, which the default gmin of 1e-12 would swamp
        options=f"{OPTIONS} gmin=1e-15",
        high_ns=high_ns,
    )
    second_result = second_run.run()

    lost = first_result.bits_lost + second_result.bits_lost
    expected_reads = len(first_result.expected) + len(second_result.expected)
    if expected_reads * BITS != 3 * WORDS * BITS:
        raise SystemExit(f"macro: {expected_reads} reads in the program, 48 expected")

    print(f"bits_lost = {lost}")
    print(f"entry_bits_lost = {entry_lost}")
    print(f"hold_bits_lost = {first_result.hold_lost}")
    print(f"sleep_vssp_v = {second_result.sleep_vssp:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (simulate.SimulationError, OSError, subprocess.SubprocessError) as error:
        print(f"macro: {error}", file=sys.stderr)
        sys.exit(1)
