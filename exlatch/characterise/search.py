"""Fixed-step bisection."""

from __future__ import annotations

from dataclasses import dataclass
from typing import Callable


class SearchError(ValueError):
    """A bisection whose answer does not lie inside its range."""


@dataclass
class Found:
    value: float
    low: float
    high: float
    trials: int


def bisect(works: Callable[[float], bool], failing: float, working: float, steps: int, name: str) -> Found:
    """Smallest working value between a failing end and a working end, to (range) / 2**steps.

    Both ends are tried first, so an answer outside the range fails instead of landing on an end."""
    if steps < 1:
        raise SearchError(f"{name}: a bisection needs at least one step")
    if not works(working):
        raise SearchError(f"{name}: does not work even at {working:.4g}, the working end of the range")
    if works(failing):
        raise SearchError(f"{name}: already works at {failing:.4g}, the failing end of the range")

    trials = 2
    for _ in range(steps):
        middle = 0.5 * (failing + working)
        if works(middle):
            working = middle
        else:
            failing = middle
        trials += 1
    return Found(working, min(failing, working), max(failing, working), trials)


@dataclass
class Limits:
    """Latest data time at which setup works and earliest at which hold works, both against the clock."""

    setup: float
    hold: float
    trials: int


def window(trial: Callable[[float], tuple[bool, bool]], earliest: float, latest: float, steps: int,
           name: str) -> Limits:
    """Setup and hold limits of one data edge from shared trials, each to (range) / 2**steps.

    A trial puts the data edge at a time against the clock and tells whether setup and hold work there. Setup
    must work at the early end and hold at the late end. Each trial halves the wider of the two open intervals,
    so the first trials narrow both, and a trial that contradicts an earlier one stops the search."""
    if steps < 1:
        raise SearchError(f"{name}: a search needs at least one step")
    if not earliest < latest:
        raise SearchError(f"{name}: the range {earliest:.4g} to {latest:.4g} is empty")
    resolution = (latest - earliest) / 2 ** steps
    trials = 0

    def run(time):
        nonlocal trials
        trials += 1
        setup_works, hold_works = trial(time)
        if setup_works and hold_works:
            raise SearchError(f"{name}: setup and hold both work at {time:.4g}, so the races do not exclude each other")
        return setup_works, hold_works

    if not run(earliest)[0]:
        raise SearchError(f"{name}: setup does not work even at {earliest:.4g}, the early end of the range")
    if not run(latest)[1]:
        raise SearchError(f"{name}: hold does not work even at {latest:.4g}, the late end of the range")

    setup_good, setup_bad = earliest, latest
    hold_bad, hold_good = earliest, latest
    while max(setup_bad - setup_good, hold_good - hold_bad) > resolution:
        if setup_bad - setup_good >= hold_good - hold_bad:
            time = 0.5 * (setup_good + setup_bad)
        else:
            time = 0.5 * (hold_bad + hold_good)
        setup_works, hold_works = run(time)

        # narrow the setup interval
        if setup_works and time > setup_bad:
            raise SearchError(f"{name}: setup works at {time:.4g} but failed earlier at {setup_bad:.4g}")
        if not setup_works and time < setup_good:
            raise SearchError(f"{name}: setup fails at {time:.4g} but worked later at {setup_good:.4g}")
        if setup_works:
            setup_good = max(setup_good, time)
        else:
            setup_bad = min(setup_bad, time)

        # narrow the hold interval
        if hold_works and time < hold_bad:
            raise SearchError(f"{name}: hold works at {time:.4g} but failed later at {hold_bad:.4g}")
        if not hold_works and time > hold_good:
            raise SearchError(f"{name}: hold fails at {time:.4g} but worked earlier at {hold_good:.4g}")
        if hold_works:
            hold_good = min(hold_good, time)
        else:
            hold_bad = max(hold_bad, time)
    return Limits(setup_good, hold_good, trials)
