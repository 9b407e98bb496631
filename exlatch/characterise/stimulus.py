"""Input waveforms as piecewise-linear sources."""

from __future__ import annotations

from dataclasses import dataclass, field

# 20% to 80% slew over a straight ramp from rail to rail
SLEW_SHARE = 0.6


class StimulusError(ValueError):
    """Input moves that cannot be drawn as one waveform."""


def ramp_of(slew: float) -> float:
    """Full rail-to-rail time of a straight ramp with the given 20% to 80% slew."""
    return slew / SLEW_SHARE


@dataclass(frozen=True)
class Move:
    time: float
    pin: str
    level: int
    slew: float


@dataclass
class Stimulus:
    """Input levels at time zero and every later move, each timed at its 50% crossing.

    With `runts`, a move that starts before the last one has ended turns back where the two ramps meet, short of
    the rail, as a pulse narrower than its ramps does."""

    initial: dict[str, int]
    moves: list[Move] = field(default_factory=list)
    runts: bool = False

    def move(self, time: float, vector: dict[str, int], slew: float) -> None:
        current = self.levels(time)
        for pin, level in vector.items():
            if current[pin] != level:
                self.moves.append(Move(time, pin, level, slew))

    def levels(self, time: float) -> dict[str, int]:
        levels = dict(self.initial)
        for move in sorted(self.moves, key=lambda move: move.time):
            if move.time <= time:
                levels[move.pin] = move.level
        return levels

    def pwl(self, pin: str, vdd: float) -> str:
        level = self.initial[pin]
        points = [(0.0, level * vdd)]
        for move in sorted((move for move in self.moves if move.pin == pin), key=lambda move: move.time):
            half = 0.5 * ramp_of(move.slew)
            start, end = move.time - half, move.time + half
            if start > points[-1][0]:
                points += [(start, level * vdd), (end, move.level * vdd)]
            elif self.runts and len(points) > 2:
                points[-1] = runt_peak(points[-2], points[-1], (start, level * vdd), (end, move.level * vdd), pin)
                points.append((end, move.level * vdd))
            else:
                raise StimulusError(f"{pin} moves at {move.time:.4g} s before its last move has ended")
            level = move.level
        return " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points)


def runt_peak(first_start, first_end, second_start, second_end, pin: str) -> tuple[float, float]:
    """Point where a ramp meets the next one, which sets off back towards the first rail before it has ended."""
    (t0, v0), (t1, v1), (t2, v2), (t3, v3) = first_start, first_end, second_start, second_end
    slope_first, slope_second = (v1 - v0) / (t1 - t0), (v3 - v2) / (t3 - t2)
    time = (v2 - v0 + slope_first * t0 - slope_second * t2) / (slope_first - slope_second)
    if not t0 < time < t1:
        raise StimulusError(f"{pin} turns back at {time:.4g} s, outside its last ramp from {t0:.4g} to {t1:.4g} s")
    return time, v0 + slope_first * (time - t0)


def walk(path: list[dict[str, int]], step: float, slew: float) -> Stimulus:
    """Start at the first vector and apply each later one a step apart."""
    stimulus = Stimulus(dict(path[0]))
    for index, vector in enumerate(path[1:], start=1):
        stimulus.move(index * step, vector, slew)
    return stimulus
