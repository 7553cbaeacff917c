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
