"""Table axes, and the points added where a table bends."""

from __future__ import annotations

# from the kit's sg13g2_stdcell tables for single-drive cells, in ns and pF
SLEWS_NS = (0.0186, 0.0966, 0.3294, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.0648, 0.18, 0.3)
# the kit's constraint grid with two more points where the arrays' own slews lie
CONSTRAINT_SLEWS_NS = (0.0186, 0.05, 0.1, 0.51636, 1.263, 2.5074)

# a middle point this far off the line through its neighbours, as a share of its value, is a bend; a constraint
# must also lie this far off in ns, because a share of a value near zero means nothing
BEND_SHARE = 0.1
CONSTRAINT_BEND_NS = 0.002
ADDED_PER_AXIS = 2


def off_line(low_index: float, middle_index: float, high_index: float, low: float, middle: float, high: float) -> float:
    """Distance of the middle value from the straight line through its neighbours."""
    line = low + (high - low) * (middle_index - low_index) / (high_index - low_index)
    return abs(middle - line)


def bend(low_index: float, middle_index: float, high_index: float, low: float, middle: float, high: float) -> float:
    """Distance of the middle value from the straight line through its neighbours, over the middle value."""
    distance = off_line(low_index, middle_index, high_index, low, middle, high)
    if middle == 0:
        return float("inf") if distance else 0.0
    return distance / abs(middle)


def sharpest(values: list[list[float]], slews: tuple, loads: tuple, axis: str,
             floor: float = 0.0) -> tuple[int, float] | None:
    """Index and size of the sharpest bend of a table along one axis, or None where none passes BEND_SHARE.

    The first axis is called slew and the second load; a bend must also lie more than `floor` off the line."""
    found = None
    for row in range(len(slews)):
        for column in range(len(loads)):
            if axis == "load" and 0 < column < len(loads) - 1:
                points = (loads[column - 1], loads[column], loads[column + 1],
                          values[row][column - 1], values[row][column], values[row][column + 1])
                index = column
            elif axis == "slew" and 0 < row < len(slews) - 1:
                points = (slews[row - 1], slews[row], slews[row + 1],
                          values[row - 1][column], values[row][column], values[row + 1][column])
                index = row
            else:
                continue
            share = bend(*points)
            if share > BEND_SHARE and off_line(*points) > floor and (found is None or share > found[1]):
                found = (index, share)
    return found


def added_points(tables: list[list[list[float]]], slews: tuple, loads: tuple,
                 floor: float = 0.0) -> tuple[list[float], list[float]]:
    """Midpoints on each side of the sharpest bend on each axis, over all tables of a cell on these axes."""
    added = {}
    for axis, points in (("slew", slews), ("load", loads)):
        best = None
        for values in tables:
            found = sharpest(values, slews, loads, axis, floor)
            if found is not None and (best is None or found[1] > best[1]):
                best = found
        added[axis] = []
        if best is not None:
            index = best[0]
            middle = [0.5 * (points[index - 1] + points[index]), 0.5 * (points[index] + points[index + 1])]
            added[axis] = [round(point, 6) for point in middle[:ADDED_PER_AXIS]]
    return added["slew"], added["load"]


def merged(base: tuple, added: list[float]) -> tuple:
    return tuple(sorted(set(base) | set(added)))
