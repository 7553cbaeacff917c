"""Bisection of a pass/fail edge in one variable, limited by a count of runs."""

import dataclasses


class SearchError(RuntimeError):
    pass


@dataclasses.dataclass
class Edge:
    good: float
    bad: float
    record: object
    runs: int


def bisect(trial, good, bad, resolution, max_runs):
    """Narrows [good, bad] until it is at most resolution wide.

    trial(x) returns (passed, record). The point good must pass and bad must fail, and either
    may be the larger. Neither end is simulated, so a search whose good end never moved, or
    whose bad end never moved, has not bracketed an edge and raises SearchError.
    """
    if resolution <= 0:
        raise SearchError("the resolution must be positive")
    start_good, start_bad = good, bad
    record = None
    runs = 0
    while abs(bad - good) > resolution:
        if runs >= max_runs:
            raise SearchError(f"no edge within {resolution:g} after {runs} runs, bracket {good:g} to {bad:g}")
        middle = (good + bad) / 2
        passed, outcome = trial(middle)
        runs += 1
        if passed:
            good, record = middle, outcome
        else:
            bad = middle
    if good == start_good:
        raise SearchError(f"every run failed: the edge lies beyond the passing end {start_good:g}")
    if bad == start_bad:
        raise SearchError(f"every run passed: the edge lies beyond the failing end {start_bad:g}")
    return Edge(good, bad, record, runs)


def runs_needed(span, resolution):
    runs = 0
    while span > resolution:
        span /= 2
        runs += 1
    return runs
