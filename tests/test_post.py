import pathlib
import re

import pytest

import post
from simulate import SimulationError
import stimulus
from stimulus import BITS, READ_EDGES, edge_ns

VDD = 1.8


def ramp(points, times):
    """Piecewise-linear waveform through (time, value) points, sampled at times."""
    values = []
    for time in times:
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= time <= t1:
                values.append(v0 + (v1 - v0) * (time - t0) / (t1 - t0))
                break
    return values


def clock(times):
    points = [(0.0, 0.0)]
    for edge in range(-1, 20):
        rise = edge_ns(edge)
        points += [(rise, 0.0), (rise + 0.1, VDD), (rise + 5.0, VDD), (rise + 5.1, 0.0)]
    points.append((1000.0, 0.0))
    return ramp(points, times)


WORDS = {READ_EDGES[0]: 0xFFFF, READ_EDGES[1]: 0x0000}


def read_columns(delays):
    """Word 0xFFFF after the first read edge, 0x0000 after the second, each bit with its own delay."""
    times = [step * 0.01 for step in range(int(edge_ns(READ_EDGES[1] + 1) / 0.01) + 1)]
    first = edge_ns(READ_EDGES[0]) + 0.05
    second = edge_ns(READ_EDGES[1]) + 0.05
    columns = [[time * 1e-9 for time in times], clock(times)]
    for bit in range(BITS):
        rise, fall = delays[bit]
        points = [(0.0, 0.0), (first + rise - 0.05, 0.0), (first + rise + 0.05, VDD)]
        points += [(second + fall - 0.05, VDD), (second + fall + 0.05, 0.0), (1000.0, 0.0)]
        columns.append(ramp(points, times))
    return columns


def test_read_access_worst_of_both_edges():
    delays = [(2.0, 2.0)] * BITS
    delays[3] = (2.6, 2.0)
    assert post.read_access(read_columns(delays), VDD, WORDS) == pytest.approx(2.6, abs=0.01)
    delays[3] = (2.0, 2.6)
    assert post.read_access(read_columns(delays), VDD, WORDS) == pytest.approx(2.6, abs=0.01)


def test_read_that_never_switches_fails():
    columns = read_columns([(2.0, 2.0)] * BITS)
    columns[2 + 5] = [0.0] * len(columns[0])
    with pytest.raises(SimulationError):
        post.read_access(columns, VDD, WORDS)


def wake_columns(delays, peak_ma, footer_ma, program=None):
    """Synthetic wake waveforms: SLEEP falls 0.3 ns after each release edge, and RDATA takes
    each read's word `delays[i]` after the release before it (or 2.5 ns after its edge)."""
    program = program or stimulus.wake_program()
    times = [step * 0.01 for step in range(int(edge_ns(len(program)) / 0.01) + 1)]
    columns = [[time * 1e-9 for time in times], clock(times)]
    released = stimulus.releases(program)
    sleep_points = [(0.0, VDD)]
    for edge, _ in released:
        at = edge_ns(edge) + 0.3
        sleep_points += [(at - 0.05, VDD), (at + 0.05, 0.0)]
    sleep_points.append((1000.0, 0.0))
    columns.append(ramp(sleep_points, times))
    first = edge_ns(released[0][0]) + 0.3
    columns.append(ramp([(0.0, 0.0), (first + 11.5, 0.0), (first + 12.0, -peak_ma * 1e-3), (first + 12.5, 0.0), (1000.0, 0.0)], times))
    columns.append(ramp([(0.0, 0.0), (first + 2.5, 0.0), (first + 3.0, footer_ma * 1e-3), (first + 3.5, 0.0), (1000.0, 0.0)], times))
    valid = {}
    for (edge, access), delay in zip(released, delays):
        valid[access] = edge_ns(edge) + 0.3 + delay
    reads = [(valid.get(edge, edge_ns(edge) + 2.5), cycle.expect) for edge, cycle in enumerate(program) if cycle.expect is not None]
    for bit in range(BITS):
        level = VDD if not (reads[0][1] >> bit) & 1 else 0.0
        points = [(0.0, level)]
        for at, word in reads:
            new = VDD if (word >> bit) & 1 else 0.0
            points += [(at - 0.05, level), (at + 0.05, new)]
            level = new
        points.append((1000.0, level))
        columns.append(ramp(points, times))
    return columns


def test_wake_and_aborts_in_both_orders():
    for delays in ([32.0, 22.0, 24.5], [31.0, 24.5, 22.0]):
        found, peak_ma, footer_ma = post.wake(wake_columns(delays, 3.0, 7.0), VDD, stimulus.wake_program())
        assert found == pytest.approx(delays, abs=0.03)
        assert post.summarize_wake(found) == pytest.approx((delays[0], 24.5), abs=0.03)
        assert peak_ma == pytest.approx(3.0, rel=0.02)
        assert footer_ma == pytest.approx(7.0, rel=0.02)


def test_wake_peak_instant():
    columns = wake_columns([32.0, 22.0, 24.5], 3.0, 7.0)
    after_ns, footer_ma = post.peak_instant(columns, VDD, stimulus.wake_program())
    # the peak sits 12.0 ns after the release, which is 0.3 ns after the edge before w, and
    # the synthetic clock crosses VDD/2 0.05 ns after its edge
    assert after_ns == pytest.approx(12.3 - stimulus.PERIOD_NS - 0.05, abs=0.02)
    assert footer_ma == pytest.approx(0.0, abs=1e-6)

    # a footer current under the peak is read at the peak, not at its own maximum
    first = edge_ns(stimulus.releases(stimulus.wake_program())[0][0]) + 0.3
    columns[4] = ramp([(0.0, 0.0), (first + 11.5, 0.0), (first + 12.0, 1.5e-3), (first + 12.5, 0.0), (1000.0, 0.0)],
                      [time * 1e9 for time in columns[0]])
    _, footer_ma = post.peak_instant(columns, VDD, stimulus.wake_program())
    assert footer_ma == pytest.approx(1.5, rel=0.02)


def test_wake_peak_instant_without_release_fails():
    columns = wake_columns([32.0, 22.0, 24.5], 3.0, 7.0)
    columns[2] = [VDD] * len(columns[0])
    with pytest.raises(SimulationError):
        post.peak_instant(columns, VDD, stimulus.wake_program())


def test_wake_read_that_comes_back_wrong_fails():
    columns = wake_columns([32.0, 22.0, 24.5], 3.0, 7.0)
    columns[5 + 3] = [VDD - value for value in columns[5 + 3]]
    with pytest.raises(SimulationError):
        post.wake(columns, VDD, stimulus.wake_program())


def test_wake_without_release_fails():
    columns = wake_columns([32.0, 22.0, 24.5], 3.0, 7.0)
    columns[2] = [VDD] * len(columns[0])
    with pytest.raises(SimulationError):
        post.wake(columns, VDD, stimulus.wake_program())


SENSE_EDGES = (READ_EDGES[0], READ_EDGES[1])


def sense_columns(rises, decisions, outputs):
    """Bench read's probes of column 0 for two reads: SAE rises linearly 0.8 ns after each edge
    over rises[i] / 0.8 (so 10 to 90 % takes rises[i]), set_b falls so that the pair is VDD/2
    apart decisions[i] after SAE at 50 %, and DOUT switches outputs[i] after that."""
    times = [step * 0.002 for step in range(int(edge_ns(SENSE_EDGES[1] + 1) / 0.002) + 1)]
    sae_points, set_points, dout_points = [(0.0, 0.0)], [(0.0, VDD)], [(0.0, 0.0)]
    level = 0.0
    for edge, rise, decision, output in zip(SENSE_EDGES, rises, decisions, outputs):
        start = edge_ns(edge) + 0.8
        full = rise / 0.8
        middle = start + full / 2
        sae_points += [(start, 0.0), (start + full, VDD), (edge_ns(edge) + 5.0, VDD), (edge_ns(edge) + 5.1, 0.0)]
        decided = middle + decision
        set_points += [(decided - 0.1, VDD), (decided + 0.1, 0.0), (edge_ns(edge) + 5.1, 0.0), (edge_ns(edge) + 5.2, VDD)]
        new = VDD - level
        dout_points += [(decided + output - 0.01, level), (decided + output + 0.01, new)]
        level = new
    for points in (sae_points, set_points, dout_points):
        points.append((1000.0, points[-1][1]))
    flat = [VDD] * len(times)
    columns = [[time * 1e-9 for time in times], clock(times), flat, flat, flat, ramp(sae_points, times),
               ramp(set_points, times), flat, ramp(dout_points, times), flat]
    return columns


def test_sense_timing_known_answer_in_both_orders():
    for rises, decisions, outputs in (((0.25, 0.6), (0.4, 0.3), (0.2, 0.35)), ((0.6, 0.25), (0.3, 0.4), (0.35, 0.2))):
        rise, decision, output = post.sense_timing(sense_columns(rises, decisions, outputs), VDD, SENSE_EDGES)
        assert rise == pytest.approx(0.6, abs=0.01)
        assert decision == pytest.approx(0.4, abs=0.01)
        assert output == pytest.approx(0.35, abs=0.01)


def test_sense_timing_without_sae_fails():
    columns = sense_columns((0.25, 0.25), (0.4, 0.4), (0.2, 0.2))
    columns[5] = [0.0] * len(columns[0])
    with pytest.raises(SimulationError):
        post.sense_timing(columns, VDD, SENSE_EDGES)


def test_sense_timing_without_decision_fails():
    columns = sense_columns((0.25, 0.25), (0.4, 0.4), (0.2, 0.2))
    columns[6] = [VDD] * len(columns[0])
    with pytest.raises(SimulationError):
        post.sense_timing(columns, VDD, SENSE_EDGES)


SLACK_EDGES = (READ_EDGES[0], READ_EDGES[1])


def rbl_columns(words, falls, fires):
    """Bench read's RBL probes for two reads: each read-0 column's RBL crosses 0.6 VDD falls[i]
    after its edge (a column missing from falls[i] at 1.0 ns), SAE crosses VDD/2 fires[i] after
    it, and read-1 columns stay at VDD unless falls[i] names them too."""
    times = [step * 0.002 for step in range(int(edge_ns(SLACK_EDGES[1] + 1) / 0.002) + 1)]
    sae_points = [(0.0, 0.0)]
    rbl_points = [[(0.0, VDD)] for _ in range(BITS)]
    for edge, word, fall, fire in zip(SLACK_EDGES, words, falls, fires):
        start, end = edge_ns(edge), edge_ns(edge) + 5.0
        sae_points += [(start + fire - 0.05, 0.0), (start + fire + 0.05, VDD), (end, VDD), (end + 0.1, 0.0)]
        for bit in range(BITS):
            if bit in fall or not (word >> bit) & 1:
                crossed = start + fall.get(bit, 1.0)
                # VDD to 0 over 0.5 ns passes 0.6 VDD after 0.2 ns
                rbl_points[bit] += [(crossed - 0.2, VDD), (crossed + 0.3, 0.0), (end, 0.0), (end + 0.1, VDD)]
    columns = [[time * 1e-9 for time in times], clock(times), ramp(sae_points + [(1000.0, 0.0)], times)]
    columns += [ramp(points + [(1000.0, VDD)], times) for points in rbl_points]
    return columns


def test_read0_slack_takes_the_column_that_falls_last():
    words = (0xFFFF & ~(1 << 2) & ~(1 << 9), 0x0000)
    for late, early in ((9, 2), (2, 9)):
        falls = ({late: 1.5, early: 1.2}, {})
        # a read-1 column that falls still later is no read-0
        falls[0][4] = 2.0
        slack, column, edge = post.read0_slack(rbl_columns(words, falls, (2.3, 2.5)), VDD, dict(zip(SLACK_EDGES, words)))
        assert slack == pytest.approx(0.8, abs=0.01)
        assert (column, edge) == (late, SLACK_EDGES[0])


def test_read0_slack_is_the_smallest_over_the_reads_in_both_orders():
    words = (0x0F0F, 0xF0F0)
    reads = dict(zip(SLACK_EDGES, words))
    for fires, worst in (((2.0, 2.6), 0), ((2.6, 2.0), 1)):
        falls = ({5: 1.1}, {11: 1.3})
        slack, column, edge = post.read0_slack(rbl_columns(words, falls, fires), VDD, reads)
        assert slack == pytest.approx((0.9, 0.7)[worst], abs=0.01)
        assert (column, edge) == ((5, 11)[worst], SLACK_EDGES[worst])


def test_read0_slack_without_a_falling_rbl_fails():
    words = (0x0000, 0x0000)
    columns = rbl_columns(words, ({}, {}), (2.0, 2.0))
    columns[3 + 7] = [VDD] * len(columns[0])
    with pytest.raises(SimulationError):
        post.read0_slack(columns, VDD, dict(zip(SLACK_EDGES, words)))


def test_read0_slack_without_sae_fails():
    words = (0x0000, 0x0000)
    columns = rbl_columns(words, ({}, {}), (2.0, 2.0))
    columns[2] = [0.0] * len(columns[0])
    with pytest.raises(SimulationError):
        post.read0_slack(columns, VDD, dict(zip(SLACK_EDGES, words)))


def test_rbl_file_without_a_column_fails():
    names = post.READ_RBL[:-1]
    text = "time " + " ".join(f"v({name})" for name in names) + "\n"
    text += "\n".join(" ".join(["0.0"] * (len(names) + 1)) for _ in range(3)) + "\n"
    with pytest.raises(SimulationError):
        post.parse_wrdata(text, post.READ_RBL)


def pin_columns(changes, edges=8):
    """Pin waveforms that take each level of `changes` (pin -> {edge: (level, setup)}) `setup`
    before the clock of that edge crosses VDD/2, 0.05 ns into its rise, starting low."""
    times = [step * 0.002 for step in range(int(edge_ns(edges) / 0.002) + 1)]
    columns = [[time * 1e-9 for time in times], clock(times)]
    levels = []
    for pin in sorted(changes):
        points, level, by_edge = [(0.0, 0.0)], 0, []
        for edge in range(edges):
            if edge in changes[pin]:
                new, setup = changes[pin][edge]
                at = edge_ns(edge) + 0.05 - setup
                points += [(at - 0.05, level * VDD), (at + 0.05, new * VDD)]
                level = new
            by_edge.append(level)
        columns.append(ramp(points + [(1000.0, level * VDD)], times))
        levels.append(by_edge)
    return columns, levels


def test_pin_setup_known_answer_in_both_orders():
    for first, second, worst in ((1.30, 1.45, (0, 3)), (1.45, 1.30, (1, 5))):
        changes = {0: {3: (1, first), 6: (0, 1.60)}, 1: {5: (1, second)}}
        columns, levels = pin_columns(changes)
        setup, pin, edge = post.pin_setup(columns, VDD, levels)
        assert setup == pytest.approx(1.30, abs=0.005)
        assert (pin, edge) == worst


def test_pin_setup_of_a_falling_pin():
    columns, levels = pin_columns({0: {2: (1, 1.8), 4: (0, 1.25)}})
    assert post.pin_setup(columns, VDD, levels)[:2] == (pytest.approx(1.25, abs=0.005), 0)


def test_pin_that_does_not_change_fails():
    columns, levels = pin_columns({0: {3: (1, 1.3)}, 1: {5: (1, 1.4)}})
    columns[3] = [0.0] * len(columns[0])
    with pytest.raises(SimulationError):
        post.pin_setup(columns, VDD, levels)


def test_pin_that_changes_the_wrong_way_fails():
    columns, levels = pin_columns({0: {3: (1, 1.3)}})
    columns[2] = [VDD - value for value in columns[2]]
    with pytest.raises(SimulationError):
        post.pin_setup(columns, VDD, levels)


def test_power_program_found_from_its_vectors():
    for name in stimulus.POWER_PROGRAMS:
        assert post.power_program_of(stimulus.vector_text(stimulus.power_program(name))) == name


def test_power_vectors_of_another_program_fail():
    vectors = stimulus.vector_text(stimulus.read_program())
    with pytest.raises(post.SimulationError, match="match none"):
        post.power_program_of(vectors)
