import pytest

import post
from simulate import SimulationError
from stimulus import BITS, CHECKERBOARD, READ_EDGES, WAKE_EDGE, edge_ns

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
    assert post.read_access(read_columns(delays), VDD) == pytest.approx(2.6, abs=0.01)
    delays[3] = (2.0, 2.6)
    assert post.read_access(read_columns(delays), VDD) == pytest.approx(2.6, abs=0.01)


def test_read_that_never_switches_fails():
    columns = read_columns([(2.0, 2.0)] * BITS)
    columns[2 + 5] = [0.0] * len(columns[0])
    with pytest.raises(SimulationError):
        post.read_access(columns, VDD)


def wake_columns(release, valid, peak_ma):
    times = [step * 0.01 for step in range(int(edge_ns(WAKE_EDGE + 3) / 0.01) + 1)]
    columns = [[time * 1e-9 for time in times], clock(times)]
    columns.append(ramp([(0.0, VDD), (release - 0.05, VDD), (release + 0.05, 0.0), (1000.0, 0.0)], times))
    middle = release + 12.0
    current = ramp([(0.0, 0.0), (middle - 0.5, 0.0), (middle, -peak_ma * 1e-3), (middle + 0.5, 0.0), (1000.0, 0.0)], times)
    columns.append(current)
    for bit in range(BITS):
        level = VDD if (CHECKERBOARD[0] >> bit) & 1 else 0.0
        columns.append(ramp([(0.0, VDD - level), (valid - 0.05, VDD - level), (valid + 0.05, level), (1000.0, level)], times))
    return columns


def test_wake_time_and_peak():
    release = edge_ns(WAKE_EDGE - 1) + 0.3
    valid = edge_ns(WAKE_EDGE + 2) + 2.5
    wake_ns, peak_ma = post.wake(wake_columns(release, valid, 3.0), VDD)
    assert wake_ns == pytest.approx(valid - release, abs=0.02)
    assert peak_ma == pytest.approx(3.0, rel=0.02)


def test_wake_without_release_fails():
    columns = wake_columns(edge_ns(WAKE_EDGE - 1) + 0.3, edge_ns(WAKE_EDGE + 2) + 2.5, 3.0)
    columns[2] = [VDD] * len(columns[0])
    with pytest.raises(SimulationError):
        post.wake(columns, VDD)
