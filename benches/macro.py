#!/usr/bin/env python3
"""Whole-macro function bench: checkerboard and inverse, sleep entry, wake from the sleep point.

The wake phase starts from an operating point taken with SLEEP high and RST_N
low, from the storage voltages that the entry phase ended with, so a word lost
on entry stays lost.
"""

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
    write_words,
)


ENTRY_WRITE_WORD = 3
READY_LOW_WORDS = (6, 9)
TAIL_NS = 15.0


def entry_pattern():
    """What the array holds after the entry: the inverse, with the word written at edge s restored."""
    pattern = list(INVERSE)
    pattern[ENTRY_WRITE_WORD] = CHECKERBOARD[ENTRY_WRITE_WORD]
    return pattern


def phase_one():
    program = reset_then_wake()
    program += write_words(CHECKERBOARD)

    # each checkerboard word is read, then overwritten with the inverse in a later cycle,
    # while the next word is read
    order = read_order(3)
    first = order[0]
    program.append(Cycle(re=1, raddr=first, expect=CHECKERBOARD[first], label=f"read {first}"))
    # RDATA must hold through an idle and a write-only cycle after a read
    program.append(Cycle(hold=CHECKERBOARD[first], label="idle after read"))
    program.append(
        Cycle(we=1, waddr=first, wdata=INVERSE[first], hold=CHECKERBOARD[first], label="write after read")
    )
    program.append(Cycle(re=1, raddr=order[1], expect=CHECKERBOARD[order[1]], label=f"read {order[1]}"))
    for previous, word in zip(order[1:], order[2:]):
        program.append(
            Cycle(
                re=1,
                raddr=word,
                expect=CHECKERBOARD[word],
                we=1,
                waddr=previous,
                wdata=INVERSE[previous],
                label=f"read {word}, write {previous}",
            )
        )
    program.append(Cycle(we=1, waddr=order[-1], wdata=INVERSE[order[-1]], label=f"write {order[-1]}"))

    # the last inverse read is accepted at the entry edge s, with a write on another word
    order = [word for word in read_order(5) if word != ENTRY_WRITE_WORD]
    order.insert(len(order) - 1, ENTRY_WRITE_WORD)
    program += [Cycle(re=1, raddr=word, expect=INVERSE[word], label=f"read {word}") for word in order[:-1]]
    last = order[-1]
    program.append(
        Cycle(
            sleep=1,
            re=1,
            raddr=last,
            expect=INVERSE[last],
            we=1,
            waddr=ENTRY_WRITE_WORD,
            wdata=CHECKERBOARD[ENTRY_WRITE_WORD],
            label="entry s",
        )
    )
    program.append(Cycle(sleep=1, label="entry s+1"))
    program.append(Cycle(sleep=1, label="entry s+2"))
    return program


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


def main():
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
        nodesets=storage.voltages,
        sleep_point=True,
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
