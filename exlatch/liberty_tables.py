"""Liberty table lookup."""

from __future__ import annotations

import math
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty


class LibertyError(Exception):
    """A Liberty file, cell or table that cannot give the value asked for."""


def word(value) -> str:
    return str(getattr(value, "value", value))


class Liberty:
    """A parsed Liberty file, read one table entry at a time."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise LibertyError(f"{self.path}: no such Liberty file")
        try:
            self.library = parse_liberty(self.path.read_text())
        except (OSError, UnicodeDecodeError, LibertyParserError) as error:
            raise LibertyError(f"{self.path}: not readable as Liberty: {error}") from error
        if self.library.group_name != "library" or not self.library.args:
            raise LibertyError(f"{self.path}: not readable as Liberty: the top group is not a named library")
        self.name = word(self.library.args[0])

    def rows(self, group, key: str, where: str) -> list[list[float]]:
        given = group.get_attributes(key)
        if len(given) != 1 or not isinstance(given[0], list):
            raise LibertyError(f"{where}: {key} is missing or given more than once")
        try:
            rows = [[float(item) for item in word(text).replace("\\\n", "").split(",")] for text in given[0]]
        except ValueError as error:
            raise LibertyError(f"{where}: {key} is not a list of numbers ({error})") from error
        if not rows or not all(map(math.isfinite, sum(rows, []))):
            raise LibertyError(f"{where}: {key} holds a value that is not a finite number")
        return rows

    def table(self, cell: str, pin: str, related: str, timing_type: str, table: str, where: str):
        def only(groups, what):
            if len(groups) != 1:
                raise LibertyError(f"{where}: {what} is {'missing' if not groups else 'given more than once'}")
            return groups[0]

        found = only(self.library.get_groups("cell", cell), "the cell")
        found = only(found.get_groups("pin", pin), f"pin {pin}")
        found = only([group for group in found.get_groups("timing")
                      if [word(value) for value in group.get_attributes("related_pin")] == [related]
                      and ([word(value) for value in group.get_attributes("timing_type")] or ["combinational"])
                      == [timing_type]],
                     "the timing group")
        return only(found.get_groups(table), "the table")

    def grid(self, cell: str, pin: str, related: str, timing_type: str, table: str, axes: int):
        """The index lists and the values of one table, a 1-D table held as a single row."""
        where = f"{self.path}: cell {cell}: table {table} of pin {pin}, {timing_type} related to {related}"
        group = self.table(cell, pin, related, timing_type, table, where)
        indices = []
        for axis in range(1, axes + 1):
            index = self.rows(group, f"index_{axis}", where)
            if len(index) != 1:
                raise LibertyError(f"{where}: index_{axis} is not a single list")
            indices.append(index[0])
        values = self.rows(group, "values", where)
        shape = (1, len(indices[0])) if len(indices) == 1 else (len(indices[0]), len(indices[1]))
        if len(values) != shape[0] or any(len(row) != shape[1] for row in values):
            raise LibertyError(f"{where}: values are not {shape[0]} by {shape[1]}, as the index says")
        return indices, values, where

    def entry(self, cell: str, pin: str, related: str, timing_type: str, table: str, point: tuple) -> float:
        """The entry of one table at the given index values, one value for each axis."""
        indices, values, where = self.grid(cell, pin, related, timing_type, table, len(point))

        # find each point by value, since the characteriser inserts points where a table bends
        positions = []
        for axis, (index, wanted) in enumerate(zip(indices, point), start=1):
            found = [position for position, value in enumerate(index) if math.isclose(value, wanted, rel_tol=1e-6)]
            if not found:
                raise LibertyError(f"{where}: index_{axis} has no point at {wanted:g} "
                                   f"(it holds {', '.join(f'{value:g}' for value in index)})")
            positions.append(found[0])
        row, column = (0, positions[0]) if len(positions) == 1 else positions
        return values[row][column]

    def interpolated(self, cell: str, pin: str, related: str, timing_type: str, table: str, point: tuple) -> float:
        """A table read between its points, linearly along each axis, as a timer does inside the grid."""
        indices, values, where = self.grid(cell, pin, related, timing_type, table, len(point))
        spans = []
        for axis, (index, wanted) in enumerate(zip(indices, point), start=1):
            if len(index) < 2 or not index[0] <= wanted <= index[-1]:
                raise LibertyError(f"{where}: {wanted:g} lies outside index_{axis} "
                                   f"({', '.join(f'{value:g}' for value in index)})")
            low = max(position for position in range(len(index) - 1) if index[position] <= wanted)
            spans.append((low, (wanted - index[low]) / (index[low + 1] - index[low])))
        if len(spans) == 1:
            (low, share), = spans
            return values[0][low] * (1 - share) + values[0][low + 1] * share
        (row, down), (column, across) = spans
        near = values[row][column] * (1 - across) + values[row][column + 1] * across
        far = values[row + 1][column] * (1 - across) + values[row + 1][column + 1] * across
        return near * (1 - down) + far * down

    def attribute(self, cell: str, name: str, pin: str | None = None) -> float:
        """A number given once in a cell, or in one of its pins."""
        where = f"{self.path}: cell {cell}" + (f": pin {pin}" if pin else "")
        groups = self.library.get_groups("cell", cell)
        if len(groups) != 1:
            raise LibertyError(f"{where}: the cell is {'missing' if not groups else 'given more than once'}")
        group = groups[0]
        if pin is not None:
            pins = group.get_groups("pin", pin)
            if len(pins) != 1:
                raise LibertyError(f"{where}: the pin is {'missing' if not pins else 'given more than once'}")
            group = pins[0]
        given = group.get_attributes(name)
        if len(given) != 1:
            raise LibertyError(f"{where}: {name} is {'missing' if not given else 'given more than once'}")
        try:
            value = float(word(given[0]))
        except (TypeError, ValueError):
            raise LibertyError(f"{where}: {name} is not a number") from None
        if not math.isfinite(value):
            raise LibertyError(f"{where}: {name} is not a finite number")
        return value
