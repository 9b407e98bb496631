"""Y to YD diffusion spacing."""

from __future__ import annotations

import argparse
import os
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from exlatch.layers import ACTIV, CONT, GATPOLY, METAL1, METAL1_TEXT, METAL2, VIA1

Y = "Q_N"
YD = "YD"

# conductors above the diffusion, each joined to the next where they overlap
UPPER = (CONT, METAL1, VIA1, METAL2)
METAL1_LEVEL = 1 + UPPER.index(METAL1)


class SpacingError(RuntimeError):
    """A layout whose Y to YD spacing cannot be measured."""


@dataclass(frozen=True)
class Nodes:
    """Source and drain diffusion on Y and on YD, in database units."""

    dbu: float
    y: tuple[db.Polygon, ...]
    yd: tuple[db.Polygon, ...]


class Nets:
    """Union-find over the pieces of every conducting level."""

    def __init__(self):
        self.parent = {}

    def root(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        self.parent[self.root(first)] = self.root(second)


def read_top(gds: Path, cell_name: str) -> tuple[db.Layout, db.Cell]:
    if not gds.is_file():
        raise SpacingError(f"{gds}: there is no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise SpacingError(f"{gds}: cannot read it: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise SpacingError(f"{gds}: there is no top cell {cell_name}")
    return layout, cell


def flat_region(layout: db.Layout, cell: db.Cell, layer: tuple[int, int]) -> db.Region:
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def overlaps(lower: db.Polygon, upper: db.Polygon) -> bool:
    """True when two polygons share some area; shapes that only touch do not connect layers."""
    if not lower.bbox().touches(upper.bbox()):
        return False
    return not (db.Region(lower) & db.Region(upper)).is_empty()


def connect(levels: list[list[db.Polygon]]) -> Nets:
    nets = Nets()
    for level, pieces in enumerate(levels):
        for number in range(len(pieces)):
            nets.root((level, number))
    for level in range(len(levels) - 1):
        for lower_number, lower in enumerate(levels[level]):
            for upper_number, upper in enumerate(levels[level + 1]):
                if overlaps(lower, upper):
                    nets.join((level, lower_number), (level + 1, upper_number))
    return nets


def label_roots(gds: Path, layout: db.Layout, cell: db.Cell, metal1: list[db.Polygon], nets: Nets, name: str):
    """Root of the net that the Metal1 text labels of one name sit on."""
    index = layout.find_layer(*METAL1_TEXT)
    texts = [] if index is None else [text for text in db.Texts(cell.begin_shapes_rec(index)).each()
                                      if text.string == name]
    if not texts:
        raise SpacingError(f"{gds}: there is no label {name} on Metal1 text {METAL1_TEXT[0]}/{METAL1_TEXT[1]}")

    roots = set()
    for text in texts:
        point = db.Point(text.x, text.y)
        under = [number for number, polygon in enumerate(metal1) if polygon.inside(point)]
        if not under:
            raise SpacingError(f"{gds}: label {name} at ({text.x}, {text.y}) does not sit on Metal1")
        roots.update(nets.root((METAL1_LEVEL, number)) for number in under)
    if len(roots) > 1:
        raise SpacingError(f"{gds}: labels {name} sit on {len(roots)} unconnected nets")
    return roots.pop()


def find_nodes(gds: Path, cell_name: str) -> Nodes:
    """Diffusion pieces on Y and on YD, found through Cont, Metal1, Via1 and Metal2."""
    gds = Path(gds)
    layout, cell = read_top(gds, cell_name)

    # split the source and drain diffusion into pieces
    diffusion = flat_region(layout, cell, ACTIV) - flat_region(layout, cell, GATPOLY)
    layers = [diffusion] + [flat_region(layout, cell, layer) for layer in UPPER]
    levels = [list(region.merged().each()) for region in layers]

    # trace the nets and find which carry Y and YD
    nets = connect(levels)
    y_root = label_roots(gds, layout, cell, levels[METAL1_LEVEL], nets, Y)
    yd_root = label_roots(gds, layout, cell, levels[METAL1_LEVEL], nets, YD)
    if y_root == yd_root:
        raise SpacingError(f"{gds}: {Y} and {YD} are one net")

    # gather the diffusion on each
    found = {}
    for name, root in ((Y, y_root), (YD, yd_root)):
        found[name] = tuple(piece for number, piece in enumerate(levels[0]) if nets.root((0, number)) == root)
        if not found[name]:
            raise SpacingError(f"{gds}: there is no source or drain diffusion on {name}")
    return Nodes(layout.dbu, found[Y], found[YD])


def point_to_segment(point: db.Point, edge: db.Edge) -> float:
    run_x, run_y = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    off_x, off_y = point.x - edge.p1.x, point.y - edge.p1.y
    length = run_x * run_x + run_y * run_y
    along = off_x * run_x + off_y * run_y
    if along <= 0:
        return math.hypot(off_x, off_y)
    if along >= length:
        return math.hypot(point.x - edge.p2.x, point.y - edge.p2.y)
    return abs(off_x * run_y - off_y * run_x) / math.sqrt(length)


def polygon_distance(first: db.Polygon, second: db.Polygon) -> float:
    """Least Euclidean distance between two disjoint polygons, in database units."""
    # boundaries of disjoint pieces never cross, so the least distance runs from a vertex to an edge
    best = math.inf
    for one in first.each_edge():
        for other in second.each_edge():
            best = min(best, point_to_segment(one.p1, other), point_to_segment(one.p2, other),
                       point_to_segment(other.p1, one), point_to_segment(other.p2, one))
    return best


def y_yd_um(gds: Path, cell_name: str) -> float:
    """Least edge distance from diffusion on Y to diffusion on YD, in um."""
    nodes = find_nodes(gds, cell_name)
    least = min(polygon_distance(y, yd) for y in nodes.y for yd in nodes.yd)
    return least * nodes.dbu


def terminals(netlist: Path, cell: str, net: str) -> int:
    """Drains and sources on a net among the transistors of a cell in a flat extracted netlist."""
    if not netlist.is_file():
        raise SpacingError(f"{netlist}: no such netlist")
    count, inside = 0, False
    for line in netlist.read_text(errors="replace").splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == cell.lower()
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith(("x", "m")) and len(words) > 4:
            count += (words[1] == net.lower()) + (words[3] == net.lower())
    return count


def main(argv=None, prog="exlatch.study.spacing") -> int:
    parser = argparse.ArgumentParser(prog=prog, description=__doc__)
    parser.add_argument("--cell", required=True, help="top cell to measure, such as exl_gglatch_d2_1")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds files (default build/gds)")
    parser.add_argument("--netlist", help="extracted netlist of the cell; signoff gives $SIGNOFF_NETLIST")
    arguments = parser.parse_args(argv)
    netlist = arguments.netlist or os.environ.get("SIGNOFF_NETLIST")
    try:
        # the extraction must hold transistors on both nets that the layout is measured between
        if netlist:
            for net in ("Q_N", "YD"):
                if not terminals(Path(netlist), arguments.cell, net):
                    raise SpacingError(f"{netlist}: no transistor of {arguments.cell} has a drain or source on {net}")
        spacing = y_yd_um(Path(arguments.gds) / f"{arguments.cell}.gds", arguments.cell)
    except SpacingError as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1
    print(f"y_yd_um = {spacing:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(prog="python -m exlatch.study.spacing"))
