import pytest

import simulate
from stimulus import BITS, Cycle, edge_ns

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


def test_measures():
    found = simulate.parse_measures("storage0 = 1.79e+00\nstorage1 =  2e-3 targ\n", ["storage0", "storage1"])
    assert found == {"storage0": 1.79, "storage1": 0.002}
    with pytest.raises(simulate.SimulationError):
        simulate.parse_measures("storage0 = 1.79\n", ["storage0", "storage1"])
