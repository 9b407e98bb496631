"""Waveform measurements."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for."""


@dataclass
class Waveforms:
    """Columns of one ngspice wrdata file, keyed by lower-case vector name."""

    source: str
    time: list[float]
    columns: dict[str, list[float]]

    def __getitem__(self, name: str) -> list[float]:
        try:
            return self.columns[name.lower()]
        except KeyError:
            raise MeasureError(f"{self.source}: no vector {name}; has {', '.join(self.columns)}") from None


def read_wrdata(path: Path, run: str) -> Waveforms:
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise MeasureError(f"{run}: ngspice wrote no {path.name}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise MeasureError(f"{run}: {path.name} is empty")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise MeasureError(f"{run}: {path.name} does not start with a time column")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{run}: {path.name} line {number} is not numbers: {line.strip()[:60]}") from None
        if len(values) != len(names):
            raise MeasureError(f"{run}: {path.name} line {number} has {len(values)} values for {len(names)} vectors")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{run}: {path.name} holds fewer than two time points")

    time = [row[0] for row in rows]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{run}: {path.name} has time running backwards")
    columns = {name: [row[index] for row in rows] for index, name in enumerate(names) if index}
    return Waveforms(f"{run} {path.name}", time, columns)


def crossing(time, values, level: float, rising: bool, after: float = float("-inf"), last: bool = False) -> float:
    """Time at which values cross level in the given direction after a time, linearly interpolated."""
    found = None
    for index in range(1, len(time)):
        if time[index] < after:
            continue
        before, now = values[index - 1], values[index]
        crossed = before < level <= now if rising else before > level >= now
        if crossed:
            share = (level - before) / (now - before)
            found = max(after, time[index - 1] + share * (time[index] - time[index - 1]))
            if not last:
                return found
    if found is None:
        edge = "rise" if rising else "fall"
        raise MeasureError(f"never {edge}s through {level:.4g} after {after:.4g} s")
    return found


def delay(time, source, target, vdd: float, source_rising: bool, target_rising: bool,
          after: float = float("-inf"), threshold: float = 0.5, early: bool = False) -> float:
    """Delay from the source's threshold crossing to the target's; with `early` the target may cross first."""
    start = crossing(time, source, threshold * vdd, source_rising, after)
    return crossing(time, target, threshold * vdd, target_rising, after if early else start) - start


def transition(time, values, vdd: float, rising: bool, after: float = float("-inf"),
               lower: float = 0.2, upper: float = 0.8) -> float:
    """Time between the lower and upper thresholds of one edge."""
    first, second = (lower, upper) if rising else (upper, lower)
    start = crossing(time, values, first * vdd, rising, after)
    return crossing(time, values, second * vdd, rising, start) - start


def enabled_share(time, current, after: float) -> list[float]:
    """A current as a share of its value at `after`."""
    on = value_at(time, current, after)
    if on == 0:
        raise MeasureError(f"no current at {after:.4g} s to take a share of")
    return [value / on for value in current]


def release(time, control, current, vdd: float, control_rising: bool, after: float, share: float = 0.1) -> float:
    """Time from the control's 50% crossing to the last fall of a current through a share of its value at `after`."""
    ratio = enabled_share(time, current, after)
    if ratio[-1] > share:
        raise MeasureError(f"current never falls to {share:.0%} of its enabled value; "
                           f"it ends at {ratio[-1]:.1%}")
    start = crossing(time, control, 0.5 * vdd, control_rising, after)
    return crossing(time, ratio, share, False, after, last=True) - start


def release_transition(time, current, after: float, upper: float = 0.9, lower: float = 0.1) -> float:
    """Time between the last falls of a current through two shares of its value at `after`."""
    ratio = enabled_share(time, current, after)
    high = crossing(time, ratio, upper, False, after, last=True)
    try:
        low = crossing(time, ratio, lower, False, after, last=True)
    except MeasureError:
        raise MeasureError(f"current never falls to {lower:.0%} of its enabled value; "
                           f"it ends at {ratio[-1]:.1%}") from None
    if low <= high:
        raise MeasureError(f"current last falls through {upper:.0%} at {high:.4g} s, "
                           f"not before its last fall through {lower:.0%} at {low:.4g} s")
    return low - high


def settled(values, vdd: float, level: int, share: float = 0.1) -> bool:
    """True when the last value lies within a share of the swing from the given logic level."""
    return abs(values[-1] - level * vdd) <= share * vdd


def excursion(values, vdd: float, level: int) -> float:
    """Largest distance from a logic level, as a share of the swing."""
    return max(abs(value - level * vdd) for value in values) / vdd


def integral(time, values, start: float, end: float) -> float:
    """Trapezoidal integral of values between two times."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"cannot integrate from {start:.4g} to {end:.4g} s over {time[0]:.4g} to {time[-1]:.4g} s")
    total = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], end)
        if right <= left:
            continue
        span = time[index] - time[index - 1]
        low = values[index - 1] + (values[index] - values[index - 1]) * (left - time[index - 1]) / span
        high = values[index - 1] + (values[index] - values[index - 1]) * (right - time[index - 1]) / span
        total += 0.5 * (low + high) * (right - left)
    return total


def value_at(time, values, moment: float) -> float:
    """Value at a time, linearly interpolated."""
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"no value at {moment:.4g} s, outside {time[0]:.4g} to {time[-1]:.4g} s")
    for index in range(1, len(time)):
        if time[index] >= moment:
            span = time[index] - time[index - 1]
            if span == 0:
                return values[index]
            return values[index - 1] + (values[index] - values[index - 1]) * (moment - time[index - 1]) / span
    return values[-1]
