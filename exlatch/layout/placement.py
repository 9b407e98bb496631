"""Device placement from roles."""

from __future__ import annotations

import json
import re
from dataclasses import dataclass
from itertools import permutations, product
from pathlib import Path

from exlatch.netlists import Cell, Device

# Q_N drains go to the left end and YD drains to the right end of the bit.
LEFT_NODES = ("Q_N",)
RIGHT_NODES = ("YD",)

# The forward inverter, C-element and write gate share one block, so each row
# can order its own devices. The pull-up stack then runs the other way round,
# and the clock and write gates line up in columns instead of crossing.
FIXED_ROLE_ORDER = {
    "forward": 0,
    "celem": 0,
    "write": 0,
    "inverter": 0,
    "stack": 1,
    "keeper": 2,

    # clock gate
    "clock": 3,
    "pass": 4,
    "feedback": 4,
    "store": 4,
    "nand": 5,
    "output": 6,

    # word-line driver, whose pass gate shares rank 4 with the two inverters
    "drive_w": 3,
    "input": 4,
    "invert": 4,
    "drive_w_n": 5,
}
CHAIN_ROLE = re.compile(r"chain(\d+)$")
CHAIN_BASE = 10


class PlacementError(ValueError):
    """A cell whose devices cannot be ordered from their roles."""


@dataclass(frozen=True)
class Placed:
    """A device with the net on its left and right diffusion."""

    device: Device
    left: str
    right: str

    @property
    def gate(self) -> str:
        return self.device.gate


Column = tuple  # (Placed | None, Placed | None) for the nMOS and pMOS row


def role_rank(device: Device) -> int:
    if device.role in FIXED_ROLE_ORDER:
        return FIXED_ROLE_ORDER[device.role]
    match = CHAIN_ROLE.match(device.role)
    if match:
        return CHAIN_BASE + int(match.group(1))
    raise PlacementError(f"device {device.name} has role {device.role!r}, which has no place")


def role_groups(cell: Cell) -> list[list[Device]]:
    ranks: dict[int, list[Device]] = {}
    for device in cell.devices:
        ranks.setdefault(role_rank(device), []).append(device)
    return [ranks[rank] for rank in sorted(ranks)]


def _orientations(device: Device):
    yield Placed(device, device.source, device.drain)
    if device.source != device.drain:
        yield Placed(device, device.drain, device.source)


def _row_options(devices: list[Device], length: int):
    padded = list(devices) + [None] * (length - len(devices))
    seen = set()
    for order in permutations(padded):
        key = tuple(None if device is None else device.name for device in order)
        if key in seen:
            continue
        seen.add(key)
        choices = [[None] if device is None else list(_orientations(device)) for device in order]
        yield from product(*choices)


def _needs_gap(previous: Column, following: Column) -> bool:
    for before, after in zip(previous, following):
        if before is not None and after is not None and before.right != after.left:
            return True
    return False


def _join(columns: list[Column]) -> tuple[list[Column], int]:
    """Insert an empty column wherever two diffusions of different nets would touch."""
    joined: list[Column] = []
    gaps = 0
    for column in columns:
        if joined and _needs_gap(joined[-1], column):
            joined.append((None, None))
            gaps += 1
        joined.append(column)
    return joined, gaps


def _gate_mismatches(columns: list[Column]) -> int:
    return sum(1 for nmos, pmos in columns
               if nmos is not None and pmos is not None and nmos.gate != pmos.gate)


def _end_penalty(columns: list[Column], first: bool, last: bool) -> int:
    """Distance of Q_N drains from the left end and of YD drains from the right end."""
    penalty = 0
    count = len(columns)
    for index, column in enumerate(columns):
        for placed in column:
            if placed is None:
                continue
            drain = placed.device.drain
            drain_on_left = placed.left == drain
            edge = index if drain_on_left else index + 1
            if first and drain in LEFT_NODES:
                penalty += edge
            if last and drain in RIGHT_NODES:
                penalty += count - edge
    return penalty


# A gate column whose nMOS and pMOS gates differ costs one and a half columns,
# since its gates need a crossing in the channel.
COLUMN_COST = 2
MISMATCH_COST = 3


def _row_sequences(devices: list):
    """Every order and orientation of one row's devices, with the fewest gaps and one more."""
    options = []
    for row in _row_options(devices, len(devices)):
        joined, gaps = _join([(placed,) for placed in row])
        options.append(([column[0] for column in joined], gaps))
    if not options:
        return [([], 0)]
    fewest = min(gaps for _, gaps in options)
    return [option for option in options if option[1] <= fewest + 1]


def _group_options(group: list[Device], first: bool, last: bool):
    nmos = [device for device in group if device.kind == "n"]
    pmos = [device for device in group if device.kind == "p"]
    for nmos_row, _ in _row_sequences(nmos):
        for pmos_row, _ in _row_sequences(pmos):
            length = max(len(nmos_row), len(pmos_row))
            columns = list(zip(nmos_row + [None] * (length - len(nmos_row)),
                               pmos_row + [None] * (length - len(pmos_row))))
            width = COLUMN_COST * len(columns) + MISMATCH_COST * _gate_mismatches(columns)
            yield columns, (_end_penalty(columns, first, last), width)


def place(cell: Cell) -> list[Column]:
    """Return the columns of the cell, left to right, with no diffusion shared across nets."""
    groups = role_groups(cell)
    if not groups:
        raise PlacementError(f"{cell.name} has no devices")

    # dynamic programme over the role groups, keyed by the nets of the last column
    best: dict[tuple, tuple] = {(None, None): ((0, 0), [])}
    for index, group in enumerate(groups):
        first = index == 0
        last = index == len(groups) - 1
        options = list(_group_options(group, first, last))
        following: dict[tuple, tuple] = {}
        for cost, columns in best.values():
            for group_columns, group_cost in options:
                joined = list(columns)
                boundary = 0
                if joined and _needs_gap(joined[-1], group_columns[0]):
                    joined.append((None, None))
                    boundary = COLUMN_COST
                joined.extend(group_columns)
                total = (cost[0] + group_cost[0], cost[1] + group_cost[1] + boundary)
                tail = joined[-1]
                key = tuple(None if placed is None else placed.right for placed in tail)
                if key not in following or total < following[key][0]:
                    following[key] = (total, joined)
        best = following

    _, columns = min(best.values(), key=lambda entry: entry[0])
    return columns


def placement_data(cell: Cell, columns: list[Column]) -> dict:
    """lclayout's placement file: row 0 holds nMOS, row 1 pMOS; source is the left net."""
    locations = {}
    nets = {}
    for x, column in enumerate(columns):
        for y, placed in enumerate(column):
            if placed is None:
                continue
            locations[placed.device.name] = [x, y]
            nets[placed.device.name] = [placed.left, placed.gate, placed.right]
    return {
        "placement_file_version": "0.0",
        "description": f"placement of {cell.name} computed from device roles",
        "cell_name": cell.name,
        "transistor_locations": locations,
        "transistor_nets": nets,
    }


def write_placement(cell: Cell, path: Path) -> list[Column]:
    columns = place(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(placement_data(cell, columns), indent=1, sort_keys=True) + "\n")
    return columns


def describe(columns: list[Column]) -> str:
    rows = []
    for row in (1, 0):
        cells = []
        for column in columns:
            placed = column[row]
            cells.append("-" if placed is None else f"{placed.left}|{placed.gate}|{placed.right}")
        rows.append("  ".join(f"{text:^14}" for text in cells))
    return "\n".join(rows)
