"""Row post-processing of lclayout cells."""

from __future__ import annotations

from pathlib import Path

import klayout.db as db

from exlatch.layout.landing import Geometry

SUPPLY_PORTS = ("VDD", "VSS")
FAR = 10_000_000


class FinishError(RuntimeError):
    """A raw layout that the post-processing cannot turn into a row cell."""


def site_width(width: int, site: int) -> int:
    """The next multiple of the site width, or the width itself when it is one."""
    return -(-width // site) * site


def split_padding(padding: int, grid: int = 5) -> tuple[int, int]:
    """Padding on the left and right, as equal as the manufacturing grid allows."""
    left = (padding // 2) // grid * grid
    return left, padding - left


def _band(x_from: int, y_from: int, x_to: int, y_to: int) -> db.Region:
    return db.Region(db.Box(x_from, y_from, x_to, y_to))


def stretch_region(region: db.Region, x: int, amount: int, inside_right: bool) -> db.Region:
    """Move everything at or right of x by amount and fill the gap from the inner side of x.

    The profile is taken on the inner side of the edge, so a shape that ends exactly on
    a cell side is stretched along with the shapes that cross it.
    """
    if amount == 0:
        return region.dup()
    left = region & _band(-FAR, -FAR, x, FAR)
    right = (region & _band(x, -FAR, FAR, FAR)).moved(amount, 0)
    probe = _band(x, -FAR, x + 1, FAR) if inside_right else _band(x - 1, -FAR, x, FAR)
    fill = db.Region()
    for polygon in (region & probe).each():
        box = polygon.bbox()
        fill.insert(db.Box(x, box.bottom, x + amount, box.top))
    return (left + right + fill).merged()


def stretch_texts(texts: list[db.Text], x: int, amount: int) -> list[db.Text]:
    moved = []
    for text in texts:
        if text.x >= x:
            text = text.moved(amount, 0)
        moved.append(text)
    return moved


def widen(regions: dict, texts: list[db.Text], width: int, site: int) -> tuple[dict, list, int, int]:
    """Bring a cell of the given width to the site grid, padding both sides alike."""
    target = site_width(width, site)
    left, right = split_padding(target - width)
    widened = {}
    for key, region in regions.items():
        region = stretch_region(region, 0, left, inside_right=True)
        widened[key] = stretch_region(region, width + left, right, inside_right=False)
    texts = stretch_texts(stretch_texts(texts, 0, left), width + left, right)
    return widened, texts, target, left


def _layer_region(layout: db.Layout, cell: db.Cell, layer: tuple[int, int]) -> db.Region:
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _layer_texts(layout: db.Layout, cell: db.Cell, layer: tuple[int, int]) -> list[db.Text]:
    index = layout.find_layer(*layer)
    if index is None:
        return []
    texts = []
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            texts.append(shape.text.transformed(iterator.trans()))
        iterator.next()
    return texts


class _Nets:
    """Union-find over the conducting polygons of a cell, joined through its cuts."""

    def __init__(self, conductors: dict, cuts: list):
        self.polygons = {layer: list(region.each()) for layer, region in conductors.items()}
        self.parent = {(layer, index): (layer, index)
                       for layer, polygons in self.polygons.items() for index in range(len(polygons))}
        for cut_region, lower, upper in cuts:
            for cut in cut_region.each():
                touched = [self.find_at(layer, cut) for layer in (lower, upper)]
                for group in touched[0]:
                    for other in touched[1]:
                        self._join(group, other)

    def find_at(self, layer, polygon) -> list:
        probe = db.Region(polygon)
        return [(layer, index) for index, candidate in enumerate(self.polygons[layer])
                if not (db.Region(candidate) & probe).is_empty()]

    def root(self, key):
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def _join(self, first, second):
        self.parent[self.root(first)] = self.root(second)


def fill_same_net_gaps(regions: dict, tech, space: int = 180) -> int:
    """Close Metal1 gaps under M1.b between two pieces of one net.

    lclayout keeps its spacing only between different nets, so a pad can end up
    closer than M1.b to another piece of its own net. The gap is filled, which
    leaves the netlist as it was.
    """
    activ = regions[tech.ACTIV]
    poly = regions[tech.GATPOLY]
    diffusion = activ - poly
    conductors = {"metal1": regions[tech.METAL1], "metal2": regions[tech.METAL2],
                  "poly": poly, "diffusion": diffusion}
    cuts = [(regions[tech.CONT], "metal1", "poly"), (regions[tech.CONT], "metal1", "diffusion"),
            (regions[tech.VIA1], "metal1", "metal2")]
    nets = _Nets(conductors, cuts)
    metal1 = regions[tech.METAL1]
    pieces = nets.polygons["metal1"]
    filled = 0
    for pair in metal1.space_check(space).each():
        first = nets.find_at("metal1", db.Polygon(pair.first.bbox().enlarged(1, 1)))
        second = nets.find_at("metal1", db.Polygon(pair.second.bbox().enlarged(1, 1)))
        roots = {nets.root(key) for key in first + second}
        if len(roots) != 1:
            continue
        fill = _gap_box(pair.first, pair.second)
        others = db.Region()
        for index, polygon in enumerate(pieces):
            if nets.root(("metal1", index)) not in roots:
                others.insert(polygon)
        if (db.Region(fill).sized(space - 1) & others).is_empty():
            metal1.insert(fill)
            filled += 1
    metal1.merge()
    return filled


def _gap_box(first: db.Edge, second: db.Edge) -> db.Box:
    """The rectangle between two facing edges, or around both where they do not face."""
    box = first.bbox() + second.bbox()
    if first.dy() == 0 and second.dy() == 0:
        left = max(min(first.x1, first.x2), min(second.x1, second.x2))
        right = min(max(first.x1, first.x2), max(second.x1, second.x2))
        if right > left:
            return db.Box(left, box.bottom, right, box.top)
    if first.dx() == 0 and second.dx() == 0:
        bottom = max(min(first.y1, first.y2), min(second.y1, second.y2))
        top = min(max(first.y1, first.y2), max(second.y1, second.y2))
        if top > bottom:
            return db.Box(box.left, bottom, box.right, top)
    return box


def grow_small_shapes(region: db.Region, least_area: int, space: int, outline: db.Box,
                      what: str, grid: int = 10, keep_out: db.Region | None = None) -> db.Region:
    """Stretch each shape under its minimum area along a side that stays clear.

    Each small shape is lengthened up, down, right or left, then evenly both
    ways, then on all sides, taking the first choice that keeps the spacing to
    the rest of the layer and stays inside the outline.
    """
    shapes = list(region.merged().each())
    grown = []
    for index, polygon in enumerate(shapes):
        if polygon.area() >= least_area:
            grown.append(polygon)
            continue
        box = polygon.bbox()
        others = db.Region()
        for other_index, other in enumerate(shapes):
            if other_index != index:
                others.insert(other)
        missing = least_area - polygon.area()
        along_y = -(-missing // box.width() // grid) * grid + grid
        along_x = -(-missing // box.height() // grid) * grid + grid
        half_y = -(-along_y // 2 // grid) * grid
        half_x = -(-along_x // 2 // grid) * grid
        side = grid
        while (box.width() + 2 * side) * (box.height() + 2 * side) < least_area:
            side += grid
        candidates = [db.Box(box.left, box.bottom, box.right, box.top + along_y),
                      db.Box(box.left, box.bottom - along_y, box.right, box.top),
                      db.Box(box.left, box.bottom, box.right + along_x, box.top),
                      db.Box(box.left - along_x, box.bottom, box.right, box.top),
                      db.Box(box.left, box.bottom - half_y, box.right, box.top + half_y),
                      db.Box(box.left - half_x, box.bottom, box.right + half_x, box.top),
                      box.enlarged(side, side)]
        for extension in candidates:
            candidate = (db.Region(polygon) + db.Region(extension)).merged()
            inside = (candidate - db.Region(outline)).is_empty()
            if keep_out is not None and not (candidate & keep_out).is_empty():
                continue
            if inside and (candidate.sized(space - 1) & others).is_empty():
                grown.extend(candidate.each())
                break
        else:
            raise FinishError(f"{what} shape {polygon} is under {least_area} nm2 and has no "
                              "free side to grow along")
    result = db.Region()
    for polygon in grown:
        result.insert(polygon)
    return result.merged()


def landing_pads(metal1: db.Region, pins: dict, pad: tuple[int, int], space: int,
                 cell_name: str) -> db.Region:
    """A Metal1 pad for a Via1 at each signal pin, lying along or across, whichever keeps clear.

    The pads are returned, and metal1 is left as it was.
    """
    pieces = metal1.merged()
    pads = db.Region()
    for port, point in sorted(pins.items()):
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        if pieces.interacting(probe).is_empty():
            raise FinishError(f"{cell_name}: pin {port} at {point} is not on Metal1")
        others = pieces.not_interacting(probe)
        for half_x, half_y in (pad, (pad[1], pad[0])):
            box = db.Box(point.x - half_x, point.y - half_y, point.x + half_x, point.y + half_y)
            if (db.Region(box).sized(space - 1) & others).is_empty():
                pads.insert(box)
                break
        else:
            raise FinishError(f"{cell_name}: no room for a Via1 landing pad on Metal1 at pin {port} ({point})")
    return pads


def landing_zones(landings: dict, geometry: Geometry) -> db.Region:
    """Where no Metal2 may grow, so that a Via1 on each pin keeps its Metal2 and its patch clear."""
    zones = db.Region()
    space = geometry.metal2_space
    for x, y, variant in landings.values():
        left, right, bottom, top = geometry.metal2_box(variant)
        zones.insert(db.Box(x + left - space, y + bottom - space, x + right + space, y + top + space))
    return zones.merged()


def _check_implants(tech, pdiffusion: db.Region, ndiffusion: db.Region, poly: db.Region,
                    psd: db.Region, cell_name: str):
    """Hold the fixed pSD bands to pSD.c, pSD.i, pSD.d and pSD.j for this placement."""
    problems = []
    if not (pdiffusion - psd.sized(-180)).is_empty():
        problems.append("pMOS diffusion closer than 0.18 um to the pSD edge (pSD.c)")
    if not ((pdiffusion & poly) - psd.sized(-300)).is_empty():
        problems.append("PFET gate closer than 0.30 um to the pSD edge (pSD.i)")
    if not (ndiffusion & psd.sized(180)).is_empty():
        problems.append("nMOS diffusion within 0.18 um of pSD (pSD.d)")
    if not ((ndiffusion & poly) & psd.sized(300)).is_empty():
        problems.append("NFET gate within 0.30 um of pSD (pSD.j)")
    if problems:
        raise FinishError(f"{cell_name}: " + "; ".join(problems))


def finish(raw_path: Path, final_path: Path, cell, tech, landings: dict) -> int:
    """Turn lclayout's GDS into a row cell on the kit's conventions; returns the width in nm."""
    layout = db.Layout()
    layout.read(str(raw_path))
    tops = [top for top in layout.top_cells()]
    if len(tops) != 1 or tops[0].name != cell.name:
        raise FinishError(f"{raw_path} must hold exactly one top cell named {cell.name}, "
                          f"not {[top.name for top in tops]}")
    top = tops[0]
    if abs(layout.dbu - tech.db_unit * 1e6) > 1e-12:
        raise FinishError(f"{raw_path} has a database unit of {layout.dbu} um")

    boundary = _layer_region(layout, top, tech.SCRATCH_BOUNDARY)
    if boundary.is_empty():
        raise FinishError(f"{raw_path} has no cell outline on {tech.SCRATCH_BOUNDARY}")
    outline = boundary.bbox()
    height = tech.unit_cell_height
    if outline.left != 0 or outline.bottom != 0 or outline.top != height:
        raise FinishError(f"{raw_path}: cell outline {outline} is not a row cell of height {height}")
    width = outline.right

    # kit layers only, texts dropped
    kept = (tech.ACTIV, tech.GATPOLY, tech.CONT, tech.METAL1, tech.VIA1, tech.METAL2)
    regions = {layer: _layer_region(layout, top, layer) for layer in kept}
    labels = _layer_texts(layout, top, tech.SCRATCH_LABEL)
    labels += _layer_texts(layout, top, tech.SCRATCH_LABEL_METAL2)
    pdiffusion = _layer_region(layout, top, tech.SCRATCH_PDIFFUSION)
    ndiffusion = _layer_region(layout, top, tech.SCRATCH_NDIFFUSION)

    # row template: ties, implants, well and rails
    rail = tech.power_rail_width // 2
    tie = tech.tie_activ_half_height
    psd_tie = tech.psd_tie_half_height
    psd_side = tech.psd_side_extension
    well_side = tech.nwell_side_extension
    psd = (_band(-psd_side, -psd_tie, width + psd_side, psd_tie)
           + _band(-psd_side, tech.psd_pmos_bottom, width + psd_side, tech.psd_pmos_top))
    _check_implants(tech, pdiffusion, ndiffusion, regions[tech.GATPOLY], psd, cell.name)
    regions[tech.PSD] = psd
    regions[tech.NWELL] = _band(-well_side, tech.nwell_bottom, width + well_side, tech.nwell_top)
    regions[tech.ACTIV] += _band(0, -tie, width, tie) + _band(0, height - tie, width, height + tie)
    regions[tech.METAL1] += _band(0, -rail, width, rail) + _band(0, height - rail, width, height + rail)
    for layer in regions:
        regions[layer].merge()

    # Via1 landing pads on the signal pins
    pins = {}
    for port in cell.ports:
        if port in SUPPLY_PORTS:
            continue
        found = [text for text in labels if text.string == port]
        if not found:
            raise FinishError(f"{cell.name}: lclayout left no label for port {port}")
        pins[port] = db.Point(found[0].x, found[0].y)
    regions[tech.METAL1] += landing_pads(regions[tech.METAL1], pins, tech.landing_metal1_pad,
                                         tech.METAL1_SPACE, cell.name)
    regions[tech.METAL1].merge()
    missing = sorted(set(pins) - set(landings))
    if missing:
        raise FinishError(f"{cell.name}: the router recorded no landing for pin {', '.join(missing)}")
    zones = landing_zones(landings, Geometry.from_tech(tech))

    # same-net Metal1 gaps, then M1.d and Mn.d
    filled = fill_same_net_gaps(regions, tech)
    if filled:
        print(f"{cell.name}: filled {filled} Metal1 gap(s) within a net", flush=True)
    outline = db.Box(0, -rail, width, height + rail)
    regions[tech.METAL1] = grow_small_shapes(regions[tech.METAL1], tech.min_area["metal1"],
                                             tech.METAL1_SPACE, outline, "Metal1")
    regions[tech.METAL2] = grow_small_shapes(regions[tech.METAL2], tech.min_area["metal2"],
                                             tech.METAL2_SPACE, outline, "Metal2", keep_out=zones)

    # site width, padding split between the sides
    regions, labels, target, _left = widen(regions, labels, width, tech.site_width)

    # tie contacts under both rails, one per site
    half_contact = tech.via_size["ndiff_contact"] // 2
    for x in range(tech.tie_contact_pitch // 2, target, tech.tie_contact_pitch):
        for y in (0, height):
            regions[tech.CONT].insert(db.Box(x - half_contact, y - half_contact,
                                             x + half_contact, y + half_contact))

    # write the finished cell
    final = db.Layout()
    final.dbu = layout.dbu
    final_top = final.create_cell(cell.name)
    for layer, region in regions.items():
        if not region.is_empty():
            final_top.shapes(final.layer(*layer)).insert(region)
    final_top.shapes(final.layer(*tech.PR_BOUNDARY)).insert(db.Box(0, 0, target, height))

    # pins: the Metal1 shape under each of lclayout's labels
    metal1 = regions[tech.METAL1]
    pin_layer = final.layer(*tech.METAL1_PIN)
    text_layer = final.layer(*tech.METAL1_TEXT)
    for port in cell.ports:
        if port in SUPPLY_PORTS:
            y = height if port == "VDD" else 0
            final_top.shapes(pin_layer).insert(db.Box(0, y - rail, target, y + rail))
            final_top.shapes(text_layer).insert(db.Text(port, db.Trans(target // 2, y)))
            continue
        found = [text for text in labels if text.string == port]
        if not found:
            raise FinishError(f"{cell.name}: lclayout left no label for port {port}")
        point = db.Point(found[0].x, found[0].y)
        touching = metal1.interacting(db.Region(db.Box(point.x - 1, point.y - 1,
                                                       point.x + 1, point.y + 1)))
        if touching.is_empty():
            raise FinishError(f"{cell.name}: the label of port {port} is not on Metal1")
        final_top.shapes(pin_layer).insert(touching)
        final_top.shapes(text_layer).insert(db.Text(port, db.Trans(point.x, point.y)))

    final_path.parent.mkdir(parents=True, exist_ok=True)
    temporary = final_path.with_name(final_path.stem + ".part.gds")
    final.write(str(temporary))
    temporary.replace(final_path)
    return target
