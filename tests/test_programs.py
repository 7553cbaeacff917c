import argparse
import pathlib
import re

import pytest

import macro
import simulate
import stimulus
from stimulus import PERIOD_NS, edge_ns


def replay(program, memory):
    """Runs a cycle program on a plain register file; returns the reads that disagree."""
    wrong = []
    rdata = None
    ready = False
    for index, cycle in enumerate(program):
        if cycle.rst_n == 0:
            ready = False
        accepted = ready
        if accepted and cycle.re:
            assert not (cycle.we and cycle.waddr == cycle.raddr), f"cycle {index} reads and writes one word"
            rdata = memory[cycle.raddr]
        if cycle.expect is not None and (not accepted or rdata != cycle.expect):
            wrong.append(index)
        if cycle.hold is not None and rdata != cycle.hold:
            wrong.append(index)
        if accepted and cycle.we:
            memory[cycle.waddr] = cycle.wdata
        # READY comes up two cycles after SLEEP is sampled low
        if cycle.rst_n and not cycle.sleep and index >= 1 and not program[index - 1].sleep:
            ready = True
        if cycle.sleep and index >= 1:
            ready = ready and not program[index - 1].sleep
    return wrong, memory


def test_macro_phases_agree_with_a_plain_register_file():
    first = macro.phase_one()
    assert sum(cycle.expect is not None for cycle in first) == 32
    wrong, memory = replay(first, [None] * 16)
    assert wrong == []
    assert memory == macro.entry_pattern()

    second = macro.phase_two()
    assert sum(cycle.expect is not None for cycle in second) == 16
    wrong, memory = replay(second, list(memory))
    assert wrong == []
    assert memory == macro.entry_pattern()


def test_entry_edge_reads_and_writes():
    first = macro.phase_one()
    entry = [index for index, cycle in enumerate(first) if cycle.label == "entry s"][0]
    assert first[entry].re and first[entry].we and first[entry].raddr != first[entry].waddr
    assert len(first) - 1 - entry == 2


def test_vector_timing():
    program = [stimulus.Cycle(rst_n=0, sleep=1), stimulus.Cycle(we=1, waddr=3, wdata=0x8001)]
    lines = stimulus.vector_text(program).splitlines()
    assert lines[0].startswith("*")
    # set half a period before the edge that launches it
    assert float(lines[2].split()[0]) == pytest.approx((edge_ns(0) - PERIOD_NS / 2) * 1e-9)
    values = lines[2].split()[1:]
    pins = dict(zip(stimulus.PINS, values))
    assert pins["we"] == "1s" and pins["waddr0"] == "1s" and pins["waddr2"] == "0s"
    assert pins["wdata0"] == "1s" and pins["wdata15"] == "1s" and pins["wdata1"] == "0s"


def test_clock_stops_low_after_the_last_edge():
    text = simulate.clock_pwl(2, 60.0)
    points = [float(item.rstrip("n")) for item in text.split()[0::2]]
    assert max(points) == edge_ns(2) + PERIOD_NS / 2 + 0.1
    assert text.split()[-1] == "{0.0*vdd}"


def test_clock_duty():
    for high in (4.5, 5.5):
        values = simulate.clock_pwl(3, 60.0, high).split()
        points = list(zip([float(item.rstrip("n")) for item in values[0::2]], values[1::2]))
        rises = [time for (time, level), (_, before) in zip(points[1:], points) if level == "{1.0*vdd}" and before == "{0.0*vdd}"]
        falls = [time for (time, level), (_, before) in zip(points[1:], points) if level == "{0.0*vdd}" and before == "{1.0*vdd}"]
        assert [round(fall - rise, 4) for rise, fall in zip(rises, falls)] == [high] * len(rises)


def test_duty_argument():
    assert macro.duty_percent("45") == 45.0
    for text in ("abc", "95", "nan", ""):
        with pytest.raises(argparse.ArgumentTypeError):
            macro.duty_percent(text)


def test_sleep_point_with_the_reference_off():
    lines = stimulus.sleep_point_text(stimulus.CHECKERBOARD, vref="0").splitlines()
    held = [line for line in lines if ".vref_l " in line]
    assert len(held) == 16 and all(line.endswith("- (0)") for line in held)


def first_landing_power_program():
    """The power program of the first landing: all its writes turned out to be 0xAAAA."""
    program = stimulus.reset_then_wake()
    program += [stimulus.Cycle(we=1, waddr=word, wdata=stimulus.CHECKERBOARD[word]) for word in range(2)]
    for step in range(8):
        pattern = stimulus.CHECKERBOARD if step % 2 == 0 else stimulus.INVERSE
        write_word = step % 2
        program.append(stimulus.Cycle(we=1, waddr=write_word, wdata=pattern[write_word], re=1, raddr=1 - write_word))
    program.append(stimulus.Cycle())
    return program


def window_toggles(program):
    first, last = stimulus.POWER_EDGES
    return stimulus.toggles(program)[first:last]


def address_changes(program, port):
    first, last = stimulus.POWER_EDGES
    addresses = [getattr(cycle, port) for cycle in program[first - 1:last]]
    return [bin(before ^ after).count("1") for before, after in zip(addresses, addresses[1:])]


@pytest.mark.parametrize("name", list(stimulus.POWER_PROGRAMS))
def test_power_window_flips_every_written_bit_and_every_rdata_bit(name):
    program = stimulus.power_program(name)
    window = window_toggles(program)
    assert len(window) == 8
    assert window == [(16, 16)] * 8
    # the first read and the idle cycle stay out of the window
    reads = [index for index, cycle in enumerate(program) if cycle.re]
    assert reads[0] < stimulus.POWER_EDGES[0]
    first, last = stimulus.POWER_EDGES
    assert all(program[index].we and program[index].re for index in range(first, last))
    assert all(not program[index].we and not program[index].re for index in range(last, len(program)))


def test_power_programs_move_their_addresses():
    spread = stimulus.power_program("spread")
    assert min(address_changes(spread, "waddr")) >= 3 and min(address_changes(spread, "raddr")) >= 3
    complement = stimulus.power_program("complement")
    assert address_changes(complement, "waddr") == [4] * 8 and address_changes(complement, "raddr") == [4] * 8
    counting = stimulus.power_program("counting")
    assert [cycle.waddr for cycle in counting[stimulus.POWER_EDGES[0]:stimulus.POWER_EDGES[1]]] == list(range(8))


def test_power_spread_program_toggles_every_data_pin():
    program = stimulus.power_program("spread")
    first, last = stimulus.POWER_EDGES
    data = [cycle.wdata for cycle in program[first - 1:last]]
    assert all(before ^ after == 0xFFFF for before, after in zip(data, data[1:]))


def test_unknown_power_program_fails():
    with pytest.raises(ValueError, match="no power program 'nokit'"):
        stimulus.power_program("nokit")


def test_power_window_check_fails_on_the_first_landing_program():
    assert window_toggles(first_landing_power_program()) != [(16, 16)] * 8


def test_power_deck_window_matches_the_program():
    text = (pathlib.Path(__file__).resolve().parent.parent / "benches/power.sp").read_text()
    first, last = (edge_ns(edge) for edge in stimulus.POWER_EDGES)
    assert f"from={first:g}n to={last:g}n" in text
    stop = float(re.search(r"^\.tran \S+ ([0-9.]+)n", text, re.MULTILINE).group(1))
    assert last < stop < last + stimulus.PERIOD_NS / 2


@pytest.mark.parametrize("name", list(stimulus.POWER_PROGRAMS))
def test_power_program_reads_agree_with_a_plain_register_file(name):
    wrong, _ = replay(stimulus.power_program(name), [None] * 16)
    assert wrong == []


def test_hold_program_changes_every_input_from_one_cycle_to_the_next():
    program = stimulus.hold_program()
    start = next(index for index, cycle in enumerate(program) if cycle.we)
    for before, after in zip(program[start:], program[start + 1 :]):
        assert before.pins() != after.pins()
    wrong, _ = replay(program, [None] * 16)
    assert wrong == []


def test_sleep_point_holds_the_checkerboard():
    lines = stimulus.sleep_point_text(stimulus.CHECKERBOARD).splitlines()
    assert lines[0].startswith("* generated by")
    levels = {}
    for line in lines[1:]:
        match = re.fullmatch(r"bhold\d+ (\S+) 0 i=time > 0 \? 0 : v\((\S+)\) - \((\S+)\)", line)
        assert match and match.group(1) == match.group(2), line
        levels[match.group(1)] = match.group(3)
    assert levels["xdut.xcol1.xcell0_q"] == "{vdd}" and levels["xdut.xcol1.xcell0_qb"] == "0"
    assert levels["xdut.xcol0.xcell0_q"] == "0" and levels["xdut.xcol0.xcell0_qb"] == "{vdd}"
    assert levels["xdut.xcol0.xcell1_q"] == "{vdd}"
    assert all(levels[f"xdut.xcol{column}.xsense_q"] == "{vdd}" for column in range(16))
    # SLEEP's flip-flop is left to each deck
    assert "xff_sleep.a_891_413" not in levels and levels["xff_we.a_891_413"] == "0"
    assert levels["xdut.xcol7.vref_l"] == "{0.8*vdd}"
    assert len(levels) == len(lines) - 1 == 2 * 256 + 16 + 26 + 16



def rewritten_reads(program):
    """(edge, word, content before its last write, word read) for each read of a word that held
    a known value and was written again in the cycle before."""
    memory = [None] * 16
    before = memory
    found = []
    for edge, cycle in enumerate(program):
        if cycle.re and edge >= 1 and program[edge - 1].we and program[edge - 1].waddr == cycle.raddr:
            if before[cycle.raddr] is not None:
                found.append((edge, cycle.raddr, before[cycle.raddr], memory[cycle.raddr]))
        before = list(memory)
        if cycle.we:
            memory[cycle.waddr] = cycle.wdata
    return found


def test_read_program_reads_agree_with_a_plain_register_file():
    program = stimulus.read_program()
    wrong, _ = replay(program, [None] * 16)
    assert wrong == []
    assert stimulus.READS == {edge: program[edge].expect for edge in stimulus.READ_EDGES}


def test_read_program_toggles_every_rdata_bit_from_one_measured_read_to_the_next():
    program = stimulus.read_program()
    reads = [edge for edge, cycle in enumerate(program) if cycle.expect is not None]
    # the first read after the wake has no known RDATA before it
    assert stimulus.READ_EDGES == tuple(reads[1:])
    counts = stimulus.toggles(program)
    assert [counts[edge][1] for edge in stimulus.READ_EDGES] == [16] * len(stimulus.READ_EDGES)


def test_rewritten_end_rows_read_back_every_bit_changed():
    program = stimulus.read_program()
    found = rewritten_reads(program)
    assert sorted(word for _, word, _, _ in found) == [0, 15]
    for edge, word, before, read in found:
        assert edge in stimulus.READ_EDGES
        assert read == program[edge].expect
        assert before ^ read == 0xFFFF, f"word {word} at edge {edge}"


def test_rewritten_read_check_fails_on_a_write_that_keeps_a_bit():
    program = stimulus.read_program()
    edge = rewritten_reads(program)[0][0]
    program[edge - 1].wdata ^= 0x0100
    assert any(before ^ read != 0xFFFF for _, _, before, read in rewritten_reads(program))


def test_model_read_leaves_out_the_rewritten_words():
    full = stimulus.measured_reads(stimulus.read_program())
    short = stimulus.measured_reads(stimulus.read_program(rewritten=False))
    assert list(short) == [5, 6, 7, 8, 9]
    assert all(full[edge] == word for edge, word in short.items())
    assert len(full) == len(short) + len(stimulus.READ_REWRITTEN)
    with pytest.raises(ValueError):
        stimulus.measured_reads([stimulus.Cycle()])
