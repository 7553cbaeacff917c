import re

import pytest

import simulate
from stimulus import BITS, PINS, Cycle, edge_ns

VDD = 1.8


def waves(times_ns, words):
    """wrdata text for RDATA, each bit at a full level per word."""
    lines = ["time " + " ".join(f"v(rdata{bit})" for bit in range(BITS))]
    points = []
    for index, (time, word) in enumerate(zip(times_ns, words)):
        if index:
            points.append((time - 0.05, words[index - 1]))
        points.append((time, word))
    for time, word in points:
        bits = [VDD if (word >> bit) & 1 else 0.0 for bit in range(BITS)]
        lines.append(f"{time * 1e-9:.6e} " + " ".join(f"{value:.4f}" for value in bits))
    return "\n".join(lines) + "\n"


def run(program, stop_ns):
    env = simulate.Environment(header=None, netlist=None, folder=None, vdd=VDD)
    return simulate.MacroRun(env, name="test", program=program, stop_ns=stop_ns)


def test_parse_and_sample():
    text = "time v(rdata0)\n0 0\n1e-9 1.8\n"
    times, values = simulate.parse_wrdata(text, ["rdata0"])
    assert simulate.sample([t * 1e9 for t in times], values, 0.25) == pytest.approx(0.45)
    assert simulate.sample([t * 1e9 for t in times], values, 1.5) is None


def test_garbled_waves_fail():
    with pytest.raises(simulate.SimulationError):
        simulate.parse_wrdata("time v(rdata0)\n0 0\n1e-9 x\n", ["rdata0"])
    with pytest.raises(simulate.SimulationError):
        simulate.parse_wrdata("time v(other)\n0 0\n1e-9 1\n", ["rdata0"])
    with pytest.raises(simulate.SimulationError):
        simulate.parse_wrdata("", ["rdata0"])


def test_word_levels():
    voltages = [VDD if (0x00F0 >> bit) & 1 else 0.0 for bit in range(BITS)]
    assert simulate.count_word_lost(voltages, 0x00F0, VDD) == 0
    assert simulate.count_word_lost(voltages, 0x00F1, VDD) == 1
    voltages[4] = 0.5 * VDD
    assert simulate.count_word_lost(voltages, 0x00F0, VDD) == 1


def test_reads_counted_at_their_edges():
    program = [Cycle(), Cycle(re=1, raddr=1, expect=0xAAAA), Cycle(hold=0xAAAA), Cycle()]
    # RDATA turns to the word 2 ns after edge 1 and holds
    text = waves([0, edge_ns(1) + 2, edge_ns(4)], [0x0000, 0xAAAA, 0xAAAA])
    result = run(program, edge_ns(4)).evaluate(text, "")
    assert (result.bits_lost, result.hold_lost) == (0, 0)

    # the same word one cycle late fails the read, but not the hold
    text = waves([0, edge_ns(2) + 2, edge_ns(4)], [0x0000, 0xAAAA, 0xAAAA])
    result = run(program, edge_ns(4)).evaluate(text, "")
    assert (result.bits_lost, result.hold_lost) == (8, 0)

    # a word lost in the idle cycle fails the hold
    text = waves([0, edge_ns(1) + 2, edge_ns(2) + 2, edge_ns(4)], [0x0000, 0xAAAA, 0xFFFF, 0xFFFF])
    result = run(program, edge_ns(4)).evaluate(text, "")
    assert (result.bits_lost, result.hold_lost) == (0, 8)


def test_short_run_fails():
    program = [Cycle(), Cycle(re=1, raddr=1, expect=0xAAAA), Cycle()]
    text = waves([0, edge_ns(1) + 2], [0x0000, 0xAAAA])
    with pytest.raises(simulate.SimulationError):
        run(program, edge_ns(3)).evaluate(text, "")


def test_storage_count():
    pattern = [0x0001] + [0x0000] * 15
    voltages = {}
    for column in range(BITS):
        for word in range(16):
            bit = (pattern[word] >> column) & 1
            voltages[simulate.cell_node(column, word, "q")] = VDD if bit else 0.0
            voltages[simulate.cell_node(column, word, "qb")] = 0.0 if bit else VDD
    storage = simulate.Storage(voltages)
    assert simulate.count_storage_lost(storage, pattern, VDD) == 0
    voltages[simulate.cell_node(0, 0, "q")] = 0.9
    voltages[simulate.cell_node(0, 0, "qb")] = 0.9
    assert simulate.count_storage_lost(storage, pattern, VDD) == 1


def test_log_failures():
    simulate.check_log("Note: Dynamic gmin stepping completed\n")
    with pytest.raises(simulate.SimulationError):
        simulate.check_log("Note: Transient op started\n")
    with pytest.raises(simulate.SimulationError):
        simulate.check_log("Error: no such vector\n")


def test_log_planned_stop():
    stop = " Reference value :  1.60000e-13562: condition met: stop  when time > 1e-12\n"
    pause = "doAnalyses: Too many iterations without convergence\n\nrun simulation interrupted\n"
    simulate.check_log(stop + pause + "No. of Data Rows : 2912\n")
    with pytest.raises(simulate.SimulationError):
        simulate.check_log(stop + pause + "doAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(simulate.SimulationError):
        simulate.check_log(pause)


def test_measures():
    found = simulate.parse_measures("storage0 = 1.79e+00\nstorage1 =  2e-3 targ\n", ["storage0", "storage1"])
    assert found == {"storage0": 1.79, "storage1": 0.002}
    with pytest.raises(simulate.SimulationError):
        simulate.parse_measures("storage0 = 1.79\n", ["storage0", "storage1"])


def held_levels(lines):
    """Held node to level, from hold lines; each must conduct at time zero only."""
    levels = {}
    for line in lines:
        match = re.fullmatch(r"(bhold\d+) (\S+) 0 i=time > 0 \? 0 : v\((\S+)\) - \((\S+)\)", line)
        assert match and match.group(2) == match.group(3), line
        levels[match.group(2)] = match.group(4)
    assert len({line.split()[0] for line in lines}) == len(lines)
    return levels


def entry_storage():
    voltages = {}
    for column in range(BITS):
        for word in range(16):
            voltages[simulate.cell_node(column, word, "q")] = VDD if word == column else 0.0
            voltages[simulate.cell_node(column, word, "qb")] = 0.0 if word == column else VDD
        # the SR latches of even columns hold Q high, the odd ones Q_B
        high, low = ("q", "q_b") if column % 2 == 0 else ("q_b", "q")
        voltages[simulate.column_net(column, "xsense", high)] = VDD
        voltages[simulate.column_net(column, "xsense", low)] = 0.02
    return voltages


def test_sleep_holds_after_an_entry():
    voltages = entry_storage()
    voltages[simulate.cell_node(5, 9, "q")] = 0.91
    voltages[simulate.cell_node(5, 9, "qb")] = 0.88
    levels = held_levels(simulate.Storage(voltages).sleep_holds())
    assert levels[simulate.cell_node(3, 3, "q")] == "1.80000"
    assert levels[simulate.cell_node(3, 3, "qb")] == "0.00000"
    # a cell that lost its level on entry is held where it was
    assert (levels[simulate.cell_node(5, 9, "q")], levels[simulate.cell_node(5, 9, "qb")]) == ("0.91000", "0.88000")
    assert levels["xdut.xcol0.xsense_q"] == "{vdd}" and "xdut.xcol0.xsense_q_b" not in levels
    assert levels["xdut.xcol1.xsense_q_b"] == "{vdd}" and "xdut.xcol1.xsense_q" not in levels
    flops = {node for node in levels if node.startswith("xff_")}
    assert flops == {f"xff_{pin}.a_891_413" for pin in PINS if pin != "rst_n"}
    assert all(levels[node] == "0" for node in flops)
    assert all(levels[f"xdut.xcol{column}.vref_l"] == "{0.8*vdd}" for column in range(BITS))
    assert len(levels) == 2 * 16 * BITS + BITS + len(flops) + BITS


def test_sleep_holds_need_every_storage_node():
    voltages = entry_storage()
    del voltages[simulate.column_net(7, "xsense", "q_b")]
    with pytest.raises(KeyError):
        simulate.Storage(voltages).sleep_holds()


SOLUTION = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.8
xdut.vssp                              1.43803
vmacro#branch                     -2.19245e-08

 Reference value :  0.00000e+00
"""


def test_operating_point_read_from_the_log():
    nodes = simulate.operating_point("Doing analysis\n" + SOLUTION)
    assert nodes == [("vdd", 1.8), ("xdut.vssp", 1.43803)]


def test_missing_or_garbled_operating_point_fails():
    with pytest.raises(simulate.SimulationError, match="no initial transient solution"):
        simulate.operating_point("Note: Dynamic gmin stepping completed\n")
    with pytest.raises(simulate.SimulationError, match="garbled"):
        simulate.operating_point(SOLUTION.replace("1.43803", "1.4x803"))
    with pytest.raises(simulate.SimulationError, match="empty"):
        simulate.operating_point(SOLUTION.split("vdd ")[0] + "\n")


def test_seed_solve_may_step_but_the_deck_may_not():
    stepped = "Warning: Dynamic gmin stepping failed\nNote: Source stepping completed\n"
    simulate.check_log(stepped, simulate.SEED_FAILURES)
    with pytest.raises(simulate.SimulationError, match="Dynamic gmin stepping failed"):
        simulate.check_log(stepped)
    with pytest.raises(simulate.SimulationError, match="source stepping failed"):
        simulate.check_log("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n",
                           simulate.SEED_FAILURES)
