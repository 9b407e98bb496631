"""Drawn cells with klayout.db."""

from __future__ import annotations

import argparse
import itertools
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from exlatch import netlists
from exlatch.layers import (ACTIV, BOUNDARY, CONT, GATPOLY, METAL1 as METAL1_LAYER, METAL1_PIN,
                            METAL1_TEXT, METAL2 as METAL2_LAYER, NWELL, PSD, VIA1)
from exlatch.layout import route
from exlatch.layout.route import METAL1, METAL2, FixedTerminal, GateTerminal, box


# row and site in nm
SITE_WIDTH = 480
ROW_HEIGHT = 3780
RAIL_HALF = 220
GATE_PITCHES = (520, 540)
# At 520 nm the word-line driver's A pad lands off the Metal2 tracks, between Metal2 of its
# own, and OpenROAD left a Metal2 spacing fault at it in the sampler block, so it takes 540 nm.
CELL_PITCHES = {"exl_wldrv_1": (540,)}

# device rows in nm, set by pSD.d, pSD.i, pSD.j, NW.c and NW.d around the kit's well and implant edges
NMOS_BOTTOM = 480
NMOS_TOP_LIMIT = 1440
PMOS_TOP = 3300
PMOS_BOTTOM_LIMIT = 2060

# wells, implants and ties follow the kit cells, which reach past the side edges
NWELL_BOTTOM = 1750
NWELL_OVER_TOP = 390
NWELL_OVER_SIDE = 240
PSD_OVER_SIDE = 70
PSD_PMOS = (1760, 3600)
PSD_TIE_HALF = 180
TIE_HALF = 150
TIE_OFFSET = 240

# front-end sizes in nm
GATE_LENGTH = 130
GATE_END_CAP = 180
CONTACT = 160
CONTACT_PITCH = 340
ACTIV_OVER_CONTACT = 70
ACTIV_END = 150
ACTIV_STEP = 35
CONTACT_TO_ACTIV = 140
POLY_PAD = 300
POLY_SPACE = 180
POLY_TO_ACTIV = 70
POLY_TO_CONTACT = 110
METAL1_END = 50
PAD_OFFSETS = (0, -80, 80)
EDGE_MARGIN = 255

# router grid in nm
TRACK_LOW = 520
TRACK_HIGH = 3260
TRACK_STEP = 85

METAL1_AREA = 90000
METAL2_AREA = 144000
RAILS = ("VDD", "VSS")
PROBED_NETS = ("YD",)

# tap cell: tie columns in the middle of two sites, the substrate column's pSD 0.31 um (pSD.b)
# below the neighbours' pMOS pSD and 0.30 um clear of their nMOS diffusion (pSD.d)
TAP_N_BOTTOM = NWELL_BOTTOM + 310
TAP_HALF = 150
TAP_PSD_OVER = 70
TAP_P_TOP = PSD_PMOS[0] - 310 - TAP_PSD_OVER
TAP_METAL_HALF = 120
TAP_METAL_END = 140


class DrawError(RuntimeError):
    """A cell that this generator cannot draw."""


@dataclass(frozen=True)
class Half:
    device: netlists.Device
    left: str
    right: str


@dataclass(frozen=True)
class Column:
    nmos: Half | None
    pmos: Half | None

    def half(self, kind: str) -> Half | None:
        return self.nmos if kind == "n" else self.pmos


@dataclass
class Plan:
    slots: list[Column | None]
    left: str | None
    right: str | None


@dataclass
class DrawResult:
    cell: netlists.Cell
    layout: db.Layout
    width: int
    plan: Plan
    pitch: int
    vias: int
    metal2_length: int
    blocked_pins: int
    sites: dict = field(default_factory=dict)

    @property
    def area_um2(self) -> float:
        return self.width * ROW_HEIGHT / 1e6


# cells by name
def cell_by_name(name: str) -> netlists.Cell:
    if name == "exl_celem2_1":
        return netlists.celem2()
    match = re.fullmatch(r"exl_gglatch_d(\d+)_1", name)
    if match:
        return netlists.gglatch(int(match.group(1)))
    for cell in netlists.library_cells():
        if cell.name == name:
            return cell
    known = ", ".join(cell.name for cell in netlists.library_cells())
    raise DrawError(f"no drawing for cell {name!r}; known cells are {known} and exl_gglatch_dN_1 for even N")


# device order from roles
def role_blocks(cell: netlists.Cell):
    """Alternative block orders by role, and the nets wanted at the left and right ends."""
    roles = {device.role for device in cell.devices}
    chain = sorted((role for role in roles if re.fullmatch(r"chain\d+", role)), key=lambda r: int(r[5:]))
    if chain:
        expected = {"write", "forward", "celem"} | set(chain)
        if roles != expected:
            raise DrawError(f"{cell.name}: unexpected roles {sorted(roles - expected)}")
        forward = next(d for d in cell.devices if d.role == "forward")
        last = next(d for d in cell.devices if d.role == chain[-1])
        # the chain keeps its stage order, so that YD ends up at the far end
        return [[(("forward",), False), (("celem", "write"), False), (tuple(chain), True)]], \
            forward.drain, last.drain
    if roles == {"stack", "inverter", "keeper"}:
        return [[(("inverter",), False), (("stack",), False), (("keeper",), False)],
                [(("stack",), False), (("keeper",), False), (("inverter",), False)],
                [(("inverter",), False), (("stack", "keeper"), False)]], None, None
    if roles == {"input", "pass", "invert", "drive_w", "drive_w_n"}:
        return [[(("drive_w",), False), (("pass",), False), (("input",), False), (("invert",), False),
                 (("drive_w_n",), False)],
                [(("drive_w",), False), (("pass", "input", "invert"), False), (("drive_w_n",), False)],
                [(("drive_w",), False), (("pass", "input"), False), (("invert",), False), (("drive_w_n",), False)]], \
            None, None
    if roles == {"stack"}:
        return [[(("stack",), False)]], None, None
    if roles == {"clock", "pass", "store", "feedback", "nand", "output"}:
        return [[(("clock",), False), (("pass", "feedback", "store"), False), (("nand",), False), (("output",), False)],
                [(("pass", "feedback", "store"), False), (("clock",), False), (("nand", "output"), False)],
                [(("clock", "pass"), False), (("feedback", "store"), False), (("nand", "output"), False)]], None, None
    raise DrawError(f"{cell.name}: no device order for roles {sorted(roles)}")


def oriented(device) -> list[Half]:
    options = [Half(device, device.source, device.drain)]
    if device.source != device.drain:
        options.append(Half(device, device.drain, device.source))
    return options


def row_breaks(sequence: list[Half]) -> int:
    return sum(1 for a, b in zip(sequence, sequence[1:]) if a.right != b.left)


def block_trails(devices: list, keep_order: bool, limit: int = 64) -> list[list[Half]]:
    """Orders and orientations of one block's devices in one row with the fewest breaks."""
    orders = [devices] if keep_order else itertools.permutations(devices)
    found = []
    least = None
    for order in orders:
        for halves in itertools.product(*(oriented(d) for d in order)):
            breaks = row_breaks(list(halves))
            if least is None or breaks < least:
                least, found = breaks, []
            if breaks == least and len(found) < limit:
                found.append(list(halves))
    return found


def row_sequences(cell, blocks, kind: str, left, right, limit: int = 32) -> list[list[Half]]:
    trails = []
    for roles, keep_order in blocks:
        members = [d for d in cell.devices if d.role in roles and d.kind == kind]
        if not members:
            raise DrawError(f"{cell.name}: no {kind}MOS device has role {' or '.join(roles)}")
        members.sort(key=lambda d: (roles.index(d.role), cell.devices.index(d)))
        trails.append(block_trails(members, keep_order))
    found = []
    for combination in itertools.product(*trails):
        sequence = [half for trail in combination for half in trail]
        if left is not None and sequence[0].left != left:
            continue
        if right is not None and sequence[-1].right != right:
            continue
        found.append((row_breaks(sequence), sequence))
    # a break can cost nothing where the other row leaves a column empty, so keep a few more
    if not found:
        return []
    least = min(breaks for breaks, _ in found)
    kept = [sequence for breaks, sequence in found if breaks <= least + 2]
    return kept[:limit]


def align(nmos: list[Half], pmos: list[Half], ends: bool, limit: int = 8):
    """Column alignments of the two rows with the fewest columns.

    A column holds an nMOS, a pMOS or both, and both only on a shared gate. Two neighbours
    in a row that share no diffusion need a column that is empty in that row between them.
    """
    count_n, count_p = len(nmos), len(pmos)
    gap_n = [i + 1 < count_n and nmos[i].right != nmos[i + 1].left for i in range(count_n)]
    gap_p = [j + 1 < count_p and pmos[j].right != pmos[j + 1].left for j in range(count_p)]

    def moves(state):
        i, j, need_n, need_p = state
        both_ok = i < count_n and j < count_p and not need_n and not need_p \
            and nmos[i].device.gate == pmos[j].device.gate
        if both_ok:
            yield "both", (i + 1, j + 1, gap_n[i], gap_p[j])
        first = (i, j) == (0, 0)
        if ends and first:
            return
        if i < count_n and not need_n:
            yield "n", (i + 1, j, gap_n[i], False)
        if j < count_p and not need_p:
            yield "p", (i, j + 1, False, gap_p[j])
        if need_n or need_p:
            yield "none", (i, j, False, False)

    # least columns to finish from each state
    memo: dict = {}

    def to_go(state, last):
        key = (state, last)
        if key in memo:
            return memo[key]
        i, j, _, _ = state
        if i == count_n and j == count_p:
            result = 0 if (not ends or last == "both") else None
        else:
            result = None
            for move, following in moves(state):
                rest = to_go(following, move)
                if rest is not None and (result is None or rest + 1 < result):
                    result = rest + 1
        memo[key] = result
        return result

    start = (0, 0, False, False)
    least = to_go(start, None)
    if least is None:
        return []
    found = []

    def walk(state, last, columns):
        if len(found) >= limit:
            return
        i, j, _, _ = state
        if i == count_n and j == count_p:
            found.append(columns)
            return
        for move, following in moves(state):
            rest = to_go(following, move)
            if rest is None or len(columns) + 1 + rest != least:
                continue
            if move == "both":
                column = Column(nmos[i], pmos[j])
            elif move == "n":
                column = Column(nmos[i], None)
            elif move == "p":
                column = Column(None, pmos[j])
            else:
                column = None
            walk(following, move, columns + [column])

    walk(start, None, [])
    return found


def plans(cell: netlists.Cell, limit: int = 24) -> list[Plan]:
    """Device orders from the roles with the fewest columns, up to a count."""
    orders, left, right = role_blocks(cell)
    candidates = []
    for blocks in orders:
        n_rows = row_sequences(cell, blocks, "n", left, right)
        p_rows = row_sequences(cell, blocks, "p", left, right)
        for nmos in n_rows:
            for pmos in p_rows:
                for columns in align(nmos, pmos, left is not None or right is not None):
                    candidates.append(Plan(columns, left, right))
    if not candidates:
        raise DrawError(f"{cell.name}: no device order puts {left} and {right} at the ends")
    least = min(len(plan.slots) for plan in candidates)
    best = [plan for plan in candidates if len(plan.slots) == least]
    best.sort(key=lambda plan: (sum(1 for slot in plan.slots if slot is None or not (slot.nmos and slot.pmos)),
                                plan_key(plan)))
    unique, seen = [], set()
    for plan in best:
        key = plan_key(plan)
        if key not in seen:
            seen.add(key)
            unique.append(plan)
    return unique[:limit]


def plan_key(plan: Plan) -> str:
    parts = []
    for slot in plan.slots:
        if slot is None:
            parts.append("-")
            continue
        parts.append("/".join(f"{h.device.name}:{h.left}>{h.right}" if h else "." for h in (slot.nmos, slot.pmos)))
    return " ".join(parts)


# device geometry
def frame_shapes(width: int, tap: bool = False) -> list[tuple]:
    """Boundary, wells, implants, rails and their ties, as (layer, rectangle, net); a tap ties the whole height."""
    shapes = [(BOUNDARY, (0, 0, width, ROW_HEIGHT), None),
              (NWELL, (-NWELL_OVER_SIDE, NWELL_BOTTOM, width + NWELL_OVER_SIDE, ROW_HEIGHT + NWELL_OVER_TOP), None)]
    shapes.append((PSD, (-PSD_OVER_SIDE, -PSD_TIE_HALF, width + PSD_OVER_SIDE, PSD_TIE_HALF), None))
    if tap:
        middle = width // 2
        shapes.append((PSD, (middle - TAP_HALF - TAP_PSD_OVER, 0, middle + TAP_HALF + TAP_PSD_OVER, TAP_P_TOP + TAP_PSD_OVER), None))
    else:
        shapes.append((PSD, (-PSD_OVER_SIDE, PSD_PMOS[0], width + PSD_OVER_SIDE, PSD_PMOS[1]), None))
    for net, y in (("VSS", 0), ("VDD", ROW_HEIGHT)):
        shapes.append((ACTIV, (0, y - TIE_HALF, width, y + TIE_HALF), net))
        shapes.append((METAL1_LAYER, (0, y - RAIL_HALF, width, y + RAIL_HALF), net))
        shapes += [(CONT, box(x, y, CONTACT, CONTACT), net) for x in range(TIE_OFFSET, width, SITE_WIDTH)]
    if not tap:
        return shapes

    # tie columns: substrate below the well, well above it, each strapped to its rail
    middle = width // 2
    for net, low, high, centres in (("VSS", -TIE_HALF, TAP_P_TOP, range(CONTACT_PITCH, TAP_P_TOP, CONTACT_PITCH)),
                                    ("VDD", TAP_N_BOTTOM, ROW_HEIGHT + TIE_HALF,
                                     range(ROW_HEIGHT - CONTACT_PITCH, TAP_N_BOTTOM, -CONTACT_PITCH))):
        column = [y for y in centres if low + ACTIV_OVER_CONTACT + CONTACT // 2 <= y <= high - ACTIV_OVER_CONTACT - CONTACT // 2]
        shapes.append((ACTIV, (middle - TAP_HALF, low, middle + TAP_HALF, high), net))
        shapes += [(CONT, box(middle, y, CONTACT, CONTACT), net) for y in column]
        reach = (min(column) - TAP_METAL_END, ROW_HEIGHT) if net == "VDD" else (0, max(column) + TAP_METAL_END)
        shapes.append((METAL1_LAYER, (middle - TAP_METAL_HALF, reach[0], middle + TAP_METAL_HALF, reach[1]), net))
    return shapes


def draw_frame_cell(cell: netlists.Cell) -> "DrawResult":
    """A cell with no transistors: rails and ties over its sites, and for a tap the ties along its height."""
    width = cell.sites * SITE_WIDTH
    if width <= 0:
        raise DrawError(f"{cell.name}: a cell with no transistors needs its width in sites")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell.name)
    regions = {}
    for layer, rect, _ in frame_shapes(width, cell.tap):
        regions.setdefault(layer, db.Region()).insert(db.Box(*rect))
    for layer, region in regions.items():
        top.shapes(layout.layer(*layer)).insert(region.merged())

    # rails are the pins
    for port in cell.ports:
        y = 0 if port == "VSS" else ROW_HEIGHT
        top.shapes(layout.layer(*METAL1_PIN)).insert(db.Box(0, y - RAIL_HALF, width, y + RAIL_HALF))
        top.shapes(layout.layer(*METAL1_TEXT)).insert(db.Text(port, db.Trans(width // 2, y)))
    return DrawResult(cell, layout, width, Plan([], None, None), 0, 0, 0, 0)


def nm(value_um: float) -> int:
    value = round(value_um * 1000)
    if value % 5:
        raise DrawError(f"{value_um} um is off the 5 nm grid")
    return value


def device_rows(device: netlists.Device) -> tuple[int, int]:
    width = nm(device.width_um)
    if nm(device.length_um) != GATE_LENGTH:
        raise DrawError(f"{device.name}: only {GATE_LENGTH / 1000} um gates are drawn")
    if width < CONTACT + 2 * ACTIV_OVER_CONTACT:
        raise DrawError(f"{device.name}: width {device.width_um} um is too narrow to contact")
    if device.kind == "n":
        top = NMOS_BOTTOM + width
        if top > NMOS_TOP_LIMIT:
            raise DrawError(f"{device.name}: nMOS width {device.width_um} um exceeds the "
                            f"{(NMOS_TOP_LIMIT - NMOS_BOTTOM) / 1000} um that fits the row")
        return NMOS_BOTTOM, top
    bottom = PMOS_TOP - width
    if bottom < PMOS_BOTTOM_LIMIT:
        raise DrawError(f"{device.name}: pMOS width {device.width_um} um exceeds the "
                        f"{(PMOS_TOP - PMOS_BOTTOM_LIMIT) / 1000} um that fits the row")
    return bottom, PMOS_TOP


def cell_width(slots: int, pitch: int) -> int:
    """Width in nm: the columns and their edge margins, rounded up to whole sites."""
    return math.ceil((slots * pitch + 2 * EDGE_MARGIN) / SITE_WIDTH) * SITE_WIDTH


def rect_distance(a, b) -> float:
    return math.sqrt(route.distance_squared(a, b))


class CellDrawing:
    """Shapes of one cell, by layer, with the net of each conducting shape."""

    def __init__(self, cell: netlists.Cell, plan: Plan, pitch: int):
        self.cell = cell
        self.plan = plan
        self.pitch = pitch
        self.slots = list(plan.slots)
        count = len(self.slots)
        self.width = cell_width(count, pitch)
        self.origin = (self.width - count * pitch) // 2
        self.shapes: dict[tuple, list] = {}
        self.poly: list[tuple] = []
        self.activ: list[tuple] = []
        self.diffusion_contacts: list[tuple] = []
        self.strips: dict[str, list] = {}
        self.gates: dict[str, list] = {}
        self.site_nets: dict[tuple, str] = {}

    def site_x(self, index: int) -> int:
        return self.origin + index * self.pitch

    def gate_x(self, index: int) -> int:
        return self.origin + index * self.pitch + self.pitch // 2

    def add(self, layer, rect, net=None):
        self.shapes.setdefault(layer, []).append((rect, net))

    # frame
    def draw_frame(self):
        for layer, rect, net in frame_shapes(self.width):
            self.add(layer, rect, net)

    # devices
    def draw_devices(self):
        for kind in "np":
            for index, slot in enumerate(self.slots):
                half = slot.half(kind) if slot else None
                if not half:
                    continue
                low, high = device_rows(half.device)
                left_shared = self.neighbour(index - 1, kind) is not None
                right_shared = self.neighbour(index + 1, kind) is not None
                x1 = self.site_x(index) - (ACTIV_STEP if left_shared else ACTIV_END)
                x2 = self.site_x(index + 1) + (ACTIV_STEP if right_shared else ACTIV_END)
                rect = (x1, low, x2, high)
                self.activ.append(rect)
                self.add(ACTIV, rect, None)
                self.site_nets[(kind, index)] = half.left
                self.site_nets[(kind, index + 1)] = half.right

        for index, slot in enumerate(self.slots):
            if slot:
                self.draw_gate(index, slot)

        usage = self.net_usage()
        for (kind, index), net in sorted(self.site_nets.items()):
            if net in RAILS or net in self.cell.ports or usage[net] > 1:
                self.draw_site(kind, index, net)

    def neighbour(self, index: int, kind: str):
        if 0 <= index < len(self.slots) and self.slots[index]:
            return self.slots[index].half(kind)
        return None

    def net_usage(self) -> dict:
        usage: dict[str, int] = {}
        for net in self.site_nets.values():
            usage[net] = usage.get(net, 0) + 1
        for slot in self.slots:
            if slot:
                for half in (slot.nmos, slot.pmos):
                    if half:
                        usage[half.device.gate] = usage.get(half.device.gate, 0) + 1
        return usage

    def site_range(self, kind: str, index: int) -> tuple[int, int]:
        ranges = []
        for slot_index in (index - 1, index):
            half = self.neighbour(slot_index, kind)
            if half:
                ranges.append(device_rows(half.device))
        return max(r[0] for r in ranges), min(r[1] for r in ranges)

    def draw_site(self, kind: str, index: int, net: str):
        low, high = self.site_range(kind, index)
        room = high - low - 2 * ACTIV_OVER_CONTACT
        count = (room - CONTACT) // CONTACT_PITCH + 1
        if count < 1:
            raise DrawError(f"{self.cell.name}: site {index} on {net} is too narrow to contact")
        span = count * CONTACT + (count - 1) * (CONTACT_PITCH - CONTACT)
        start = low + ACTIV_OVER_CONTACT + (room - span) // 2 // 5 * 5
        x = self.site_x(index)
        contacts = []
        for number in range(count):
            y = start + number * CONTACT_PITCH
            contact = (x - CONTACT // 2, y, x + CONTACT // 2, y + CONTACT)
            contacts.append(contact)
            self.add(CONT, contact, net)
            self.diffusion_contacts.append(contact)
        bottom = contacts[0][1] - METAL1_END
        top = contacts[-1][3] + METAL1_END
        if net == "VSS":
            bottom = 0
        if net == "VDD":
            top = ROW_HEIGHT
        strip = (x - route.METAL1_WIDTH // 2, bottom, x + route.METAL1_WIDTH // 2, top)
        self.strips.setdefault(net, []).append(strip)

    def draw_gate(self, index: int, slot: Column):
        x = self.gate_x(index)
        half_length = GATE_LENGTH // 2
        if not (slot.nmos and slot.pmos):
            for half in (slot.nmos, slot.pmos):
                if not half:
                    continue
                low, high = device_rows(half.device)
                rect = (x - half_length, low - GATE_END_CAP, x + half_length, high + GATE_END_CAP)
                self.poly.append((rect, half.device.gate))
                self.gates.setdefault(half.device.gate, []).append((index, half.device.kind))
            return
        low = device_rows(slot.nmos.device)[0]
        high = device_rows(slot.pmos.device)[1]
        rect = (x - half_length, low - GATE_END_CAP, x + half_length, high + GATE_END_CAP)
        self.poly.append((rect, slot.nmos.device.gate))
        self.gates.setdefault(slot.nmos.device.gate, []).append((index, "np"))

    # gate contacts
    def gate_terminal(self, index: int, part: str, net: str) -> GateTerminal:
        gate = self.gate_x(index)
        slot = self.slots[index]
        n_top = device_rows(slot.nmos.device)[1] if slot.nmos else None
        p_bottom = device_rows(slot.pmos.device)[0] if slot.pmos else None

        def stub(y):
            if part == "n":
                return (gate - GATE_LENGTH // 2, n_top, gate + GATE_LENGTH // 2, y)
            if part == "p":
                return (gate - GATE_LENGTH // 2, y, gate + GATE_LENGTH // 2, p_bottom)
            return None

        def fits(x, y):
            if n_top is not None and y - POLY_PAD // 2 < n_top:
                return False
            if p_bottom is not None and y + POLY_PAD // 2 > p_bottom:
                return False
            contact = box(x, y, CONTACT, CONTACT)
            pad = box(x, y, POLY_PAD, POLY_PAD)
            if any(rect_distance(contact, a) < CONTACT_TO_ACTIV for a in self.activ):
                return False
            if any(rect_distance(pad, a) < POLY_TO_ACTIV for a in self.activ):
                return False
            if any(rect_distance(pad, c) < POLY_TO_CONTACT for c in self.diffusion_contacts):
                return False
            shapes = [pad] + ([stub(y)] if stub(y) else [])
            return not any(owner != net and rect_distance(shape, other) < POLY_SPACE
                           for shape in shapes for other, owner in self.poly)

        found = [(gate + offset, y) for y in self.track_ys() for offset in PAD_OFFSETS
                 if fits(gate + offset, y)]
        if not found:
            raise DrawError(f"{self.cell.name}: no room for the {net} gate contact in column {index}")

        def commit(x, y):
            self.poly.append((box(x, y, POLY_PAD, POLY_PAD), net))
            if stub(y):
                self.poly.append((stub(y), net))
            self.add(CONT, box(x, y, CONTACT, CONTACT), net)

        return GateTerminal(lambda: found, commit)

    def track_ys(self) -> list[int]:
        return list(range(TRACK_LOW, TRACK_HIGH + 1, TRACK_STEP))

    def track_xs(self) -> list[int]:
        xs = {self.site_x(i) for i in range(len(self.slots) + 1)}
        for index in range(len(self.slots)):
            xs.update(self.gate_x(index) + offset for offset in PAD_OFFSETS)
        return sorted(xs)

    def terminals(self) -> dict:
        nets: dict[str, list] = {}
        for net, strips in self.strips.items():
            for strip in sorted(strips):
                nets.setdefault(net, []).append(FixedTerminal([strip]))
        for net, gates in self.gates.items():
            for index, part in sorted(gates):
                nets.setdefault(net, []).append(self.gate_terminal(index, part, net))
        # a gate tied to a rail is routed to the rail's own diffusion strips, which the rail joins
        for rail in RAILS:
            terminals = nets.pop(rail, [])
            gates = [t for t in terminals if isinstance(t, GateTerminal)]
            if not gates:
                continue
            strips = [rect for t in terminals if isinstance(t, FixedTerminal) for rect in t.rects]
            if not strips:
                raise DrawError(f"{self.cell.name}: a gate on {rail} has no {rail} diffusion to tie to")
            nets[rail] = [FixedTerminal(strips)] + gates
        for port in self.cell.ports:
            if port not in RAILS and port not in nets:
                raise DrawError(f"{self.cell.name}: port {port} reaches no device")
        return nets


# routing
def route_cell(cell: netlists.Cell, plan: Plan, pitch: int, iterations: int):
    """Draw the devices of one order and route every net, for a fixed number of passes.

    A second negotiation then gives each signal pin a spot where a via can land clear of the
    cell's own Metal2. Where that fails, the first routing is kept and the pins are counted.
    """
    trial, router, terminals, order = start_routing(cell, plan, pitch)
    if not router.route_all(terminals, order, iterations):
        return trial, None, 0
    router.landing_nets = {port for port in cell.ports if port not in RAILS}
    if not router.route_all(terminals, order, iterations):
        trial, router, terminals, order = start_routing(cell, plan, pitch)
        router.route_all(terminals, order, iterations)
    router.tidy(terminals, order)
    router.commit_gates()
    blocked = sum(1 for port in cell.ports if port not in RAILS and not router.free_landings(port))
    return trial, router, blocked


def start_routing(cell: netlists.Cell, plan: Plan, pitch: int):
    trial = CellDrawing(cell, plan, pitch)
    trial.draw_frame()
    trial.draw_devices()
    nets = trial.terminals()
    order = sorted(nets, key=lambda net: (-len(nets[net]), net_span(nets[net]), net))
    router = route.Router(trial.track_xs(), trial.track_ys())
    for rect, net in trial.shapes.get(METAL1_LAYER, []):
        router.add_fixed(METAL1, rect, net, wide=True)
    for net, strips in trial.strips.items():
        for strip in strips:
            router.add_fixed(METAL1, strip, net)
    terminals = {net: ordered_terminals(nets[net]) for net in nets}
    return trial, router, terminals, order


def net_span(terminals: list) -> int:
    xs = []
    for terminal in terminals:
        xs.append(terminal.candidates()[0][0] if isinstance(terminal, GateTerminal) else terminal.rects[0][0])
    return max(xs) - min(xs)


def ordered_terminals(terminals: list) -> list:
    fixed = [t for t in terminals if isinstance(t, FixedTerminal)]
    gates = [t for t in terminals if isinstance(t, GateTerminal)]
    return fixed + gates


# clean-up after routing
def metal_regions(router: route.Router, layer: int) -> dict:
    index = router.metal1 if layer == METAL1 else router.metal2
    regions: dict[str, db.Region] = {}
    for rect, net, _, _ in index.items():
        if not net.startswith(route.LANDING):
            regions.setdefault(net, db.Region()).insert(db.Box(*rect))
    return regions


def close_notches(router: route.Router, layer: int) -> dict:
    """Fill same-net gaps below the spacing rule, which the deck reports as notches."""
    space = route.METAL1_SPACE if layer == METAL1 else route.METAL2_SPACE
    half = space // 2
    closed = {}
    for net, region in metal_regions(router, layer).items():
        region.merge()
        closed[net] = region.sized(half).sized(-half) | region
    return closed


def fill_area(router: route.Router, layer: int, regions: dict, drawing: CellDrawing):
    """Grow islands below the minimum area into a legal rectangle around them."""
    minimum = METAL1_AREA if layer == METAL1 else METAL2_AREA
    for net, region in regions.items():
        additions = db.Region()
        for polygon in region.each_merged():
            if polygon.area() >= minimum:
                continue
            grown = grow_rectangle(router, layer, net, polygon.bbox(), minimum, drawing.width)
            if grown is None:
                raise DrawError(f"{drawing.cell.name}: cannot grow a small {net} island at {polygon.bbox()}")
            additions.insert(db.Box(*grown))
            router.add_fixed(layer, grown, net)
        regions[net] = (region | additions).merged()


def grow_rectangle(router: route.Router, layer: int, net: str, bbox, minimum: int, width_limit: int):
    """The smallest legal rectangle that holds bbox and has the minimum area."""
    options = []
    for width in range(bbox.width(), 1001, 10):
        height = max(bbox.height(), math.ceil(minimum / width / 5) * 5)
        for dx in range(0, width - bbox.width() + 1, 10):
            for dy in range(0, height - bbox.height() + 1, 10):
                rect = (bbox.left - dx, bbox.bottom - dy, bbox.left - dx + width, bbox.bottom - dy + height)
                options.append((width * height, abs(2 * dx - (width - bbox.width())) +
                                abs(2 * dy - (height - bbox.height())), rect))
    for _, _, rect in sorted(options):
        if inside_tracks(layer, rect, width_limit) and router.legal(layer, rect, net):
            return rect
    return None


def inside_tracks(layer: int, rect, width: int) -> bool:
    """Keep grown metal between the rails and half a spacing inside the side edges."""
    half = (route.METAL1_WIDTH if layer == METAL1 else route.METAL2_WIDTH) // 2
    edge = (route.METAL1_SPACE if layer == METAL1 else route.METAL2_SPACE + 1) // 2
    return (rect[1] >= TRACK_LOW - half and rect[3] <= TRACK_HIGH + half
            and rect[0] >= edge and rect[2] <= width - edge)


# whole cell
def draw_cell(cell: netlists.Cell, iterations: int = 40, tries: int = 3) -> DrawResult:
    """Route the first few device orders at each pitch and keep the best.

    Pins that a via can reach count first, then width, then vias.
    """
    if not cell.devices:
        return draw_frame_cell(cell)
    routed = []
    tried = 0
    candidates = plans(cell)
    for pitch in CELL_PITCHES.get(cell.name, GATE_PITCHES):
        # take the next few orders until one routes at this pitch
        for start in range(0, len(candidates), tries):
            for plan in candidates[start:start + tries]:
                tried += 1
                drawing, router, blocked = route_cell(cell, plan, pitch, iterations)
                if router is None:
                    continue
                score = (blocked, drawing.width, router.result.vias, router.result.metal2_length,
                         router.result.metal1_length)
                routed.append((score, drawing, router))
            if routed:
                break
        if routed and best_routing(routed)[0][0] == 0:
            break
    if not routed:
        raise DrawError(f"{cell.name}: none of {tried} device orders could be routed")
    (blocked, *_), drawing, router = best_routing(routed)
    layout = build_layout(drawing, router)
    return DrawResult(cell, layout, drawing.width, drawing.plan, drawing.pitch,
                      router.result.vias, router.result.metal2_length, blocked, dict(drawing.site_nets))


def best_routing(routed: list):
    """The entry with the least score; the earlier one wins a tie."""
    return min(routed, key=lambda entry: entry[0])


def build_layout(drawing: CellDrawing, router: route.Router) -> db.Layout:
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(drawing.cell.name)

    def layer(spec):
        return layout.layer(*spec)

    for spec, shapes in drawing.shapes.items():
        if spec == METAL1_LAYER:
            continue
        region = db.Region()
        for rect, _ in shapes:
            region.insert(db.Box(*rect))
        top.shapes(layer(spec)).insert(region.merged() if spec in (ACTIV, NWELL, PSD) else region)
    poly = db.Region()
    for rect, _ in drawing.poly:
        poly.insert(db.Box(*rect))
    top.shapes(layer(GATPOLY)).insert(poly.merged())

    metal1 = close_notches(router, METAL1)
    fill_area(router, METAL1, metal1, drawing)
    metal2 = close_notches(router, METAL2)
    fill_area(router, METAL2, metal2, drawing)
    for net in sorted(metal1):
        top.shapes(layer(METAL1_LAYER)).insert(metal1[net])
    for net in sorted(metal2):
        top.shapes(layer(METAL2_LAYER)).insert(metal2[net])
    for rect, net, _, _ in router.via1.items():
        if not net.startswith(route.LANDING):
            top.shapes(layer(VIA1)).insert(db.Box(*rect))

    # pins and labels
    for port in drawing.cell.ports:
        region = metal1.get(port)
        if region is None or region.is_empty():
            raise DrawError(f"{drawing.cell.name}: port {port} has no Metal1")
        if port in RAILS:
            y = 0 if port == "VSS" else ROW_HEIGHT
            pin = db.Region(db.Box(0, y - RAIL_HALF, drawing.width, y + RAIL_HALF))
        else:
            pin = region.merged()
        top.shapes(layer(METAL1_PIN)).insert(pin)
        spot = label_point(pin)
        top.shapes(layer(METAL1_TEXT)).insert(db.Text(port, db.Trans(spot.x, spot.y)))

    # name inner nets that benches probe, so that a changed layout still shows them
    for net in PROBED_NETS:
        region = metal1.get(net)
        if region is not None and not region.is_empty():
            spot = label_point(region.merged())
            top.shapes(layer(METAL1_TEXT)).insert(db.Text(net, db.Trans(spot.x, spot.y)))
    return layout


def label_point(region: db.Region) -> db.Point:
    """A point well inside the largest rectangle of a region."""
    best = None
    for polygon in region.decompose_trapezoids_to_region().each():
        bbox = polygon.bbox()
        if best is None or bbox.area() > best.area():
            best = bbox
    return best.center()


def write_layout(result: DrawResult, folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{result.cell.name}.gds"
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    result.layout.write(str(path), options)
    return path


def write_cell(name: str, folder: Path) -> DrawResult:
    result = draw_cell(cell_by_name(name))
    write_layout(result, folder)
    return result


def library_names() -> list[str]:
    return [cell.name for cell in netlists.library_cells()]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="exlatch.layout.draw", description=__doc__)
    parser.add_argument("--cell", action="append", default=[], help="cell name (repeatable)")
    parser.add_argument("--all", action="store_true", help="every library cell")
    parser.add_argument("--out", default="build/gds", help="output folder")
    arguments = parser.parse_args(argv)

    names = list(arguments.cell)
    if arguments.all:
        names += [name for name in library_names() if name not in names]
    if not names:
        print("exlatch.layout.draw: give --cell NAME or --all", file=sys.stderr)
        return 2

    status = 0
    for name in names:
        try:
            result = write_cell(name, Path(arguments.out))
        except (DrawError, netlists.DepthError) as error:
            print(f"exlatch.layout.draw: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"wrote {arguments.out}/{name}.gds: {result.width / 1000:.2f} x {ROW_HEIGHT / 1000:.2f} um, "
              f"{result.area_um2:.2f} um2, pitch {result.pitch / 1000:.2f} um, "
              f"{len(result.plan.slots)} columns, {result.vias} vias, "
              f"{result.blocked_pins} pins without a via spot")
    return status


if __name__ == "__main__":
    sys.exit(main())
