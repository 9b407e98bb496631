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
