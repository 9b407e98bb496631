"""Row post-processing of lclayout cells."""

import klayout.db as db
import pytest

from exlatch.layout import finish, landing
from exlatch.layout.tech import load_tech
from exlatch.netlists import Cell

TECH = load_tech()
HEIGHT = TECH.unit_cell_height
RAIL = TECH.power_rail_width // 2


def _write_raw(path, width):
    """A small lclayout-like cell: one inverter column, rails, a pin label on Metal1."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tiny_inv")

    def box(layer, *corners):
        top.shapes(layout.layer(*layer)).insert(db.Box(*corners))

    centre = width // 2
    box(TECH.SCRATCH_BOUNDARY, 0, 0, width, HEIGHT)
    box(TECH.METAL1, 0, -RAIL, width, RAIL)
    box(TECH.METAL1, 0, HEIGHT - RAIL, width, HEIGHT + RAIL)
    for layer in (TECH.ACTIV, TECH.SCRATCH_NDIFFUSION):
        box(layer, centre - 205, 480, centre + 205, 780)
    for layer in (TECH.ACTIV, TECH.SCRATCH_PDIFFUSION):
        box(layer, centre - 205, 2850, centre + 205, 3300)
    box(TECH.GATPOLY, centre - 65, 300, centre + 65, 3480)
    box(TECH.METAL1, centre + 100, 500, centre + 260, 3280)
    top.shapes(layout.layer(*TECH.SCRATCH_LABEL)).insert(db.Text("Y", db.Trans(centre + 180, 1800)))
    top.shapes(layout.layer(*TECH.METAL1)).insert(db.Text("stray", db.Trans(centre, 0)))
    layout.write(str(path))


def _cell():
    return Cell("tiny_inv", ["Y", "VDD", "VSS"], outputs=["Y"])


def _landings(width):
    """The landing that the router records at the label of Y."""
    return {"Y": (width // 2 + 180, 1800, "up")}


def _finished(tmp_path, width):
    """The finished test cell of the given raw width, read back."""
    raw = tmp_path / "raw.gds"
    final = tmp_path / "tiny_inv.gds"
    _write_raw(raw, width)
    finish.finish(raw, final, _cell(), TECH, _landings(width))
    layout = db.Layout()
    layout.read(str(final))
    return layout


def _region(layout, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(layout.top_cells()[0].shapes(index)).merged()


@pytest.mark.parametrize("width, expected", [(970, 1440), (1040, 1440), (1450, 1920)])
def test_cell_past_a_site_multiple_is_widened_evenly(tmp_path, width, expected):
    raw = tmp_path / "raw.gds"
    final = tmp_path / "tiny_inv.gds"
    _write_raw(raw, width)
    target = finish.finish(raw, final, _cell(), TECH, _landings(width))
    print(f"width {width} nm became {target} nm")
    assert target == expected

    layout = db.Layout()
    layout.read(str(final))
    assert [cell.name for cell in layout.top_cells()] == ["tiny_inv"]
    assert _region(layout, TECH.PR_BOUNDARY).bbox() == db.Box(0, 0, expected, HEIGHT)

    # rails, tie Activ, implant and well reach both new sides
    metal1 = _region(layout, TECH.METAL1)
    for y in (0, HEIGHT):
        rail = db.Region(db.Box(0, y - RAIL, expected, y + RAIL))
        assert (rail - metal1).is_empty(), f"rail at {y} does not span the cell"
    activ = _region(layout, TECH.ACTIV)
    for y in (0, HEIGHT):
        tie = db.Region(db.Box(0, y - 150, expected, y + 150))
        assert (tie - activ).is_empty()
    nwell = _region(layout, TECH.NWELL).bbox()
    print(f"NWell {nwell}")
    assert nwell == db.Box(-240, 1750, expected + 240, 4170)
    assert _region(layout, TECH.NWELL).count() == 1
    psd = _region(layout, TECH.PSD)
    assert psd.count() == 2 and psd.bbox().left == -70 and psd.bbox().right == expected + 70

    # padding split between the sides
    gate = _region(layout, TECH.GATPOLY).bbox()
    left = gate.center().x - width // 2
    print(f"gate moved by {left} nm of {expected - width} nm padding")
    assert abs(2 * left - (expected - width)) <= 10


def test_cell_on_a_site_multiple_is_left_alone(tmp_path):
    raw = tmp_path / "raw.gds"
    final = tmp_path / "tiny_inv.gds"
    _write_raw(raw, 1440)
    target = finish.finish(raw, final, _cell(), TECH, _landings(1440))
    print(f"width 1440 nm stays {target} nm")
    assert target == 1440
    layout = db.Layout()
    layout.read(str(final))
    assert _region(layout, TECH.GATPOLY).bbox() == db.Box(655, 300, 785, 3480)
    assert _region(layout, TECH.PR_BOUNDARY).bbox() == db.Box(0, 0, 1440, HEIGHT)


def test_pins_and_texts(tmp_path):
    raw = tmp_path / "raw.gds"
    final = tmp_path / "tiny_inv.gds"
    _write_raw(raw, 1440)
    finish.finish(raw, final, _cell(), TECH, _landings(1440))
    layout = db.Layout()
    layout.read(str(final))
    top = layout.top_cells()[0]
    texts = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                texts.setdefault((info.layer, info.datatype), []).append(shape.text.string)
    print(f"texts by layer: {texts}")
    assert sorted(texts) == [TECH.METAL1_TEXT]
    assert sorted(texts[TECH.METAL1_TEXT]) == ["VDD", "VSS", "Y"]
    pins = _region(layout, TECH.METAL1_PIN)
    assert pins.count() == 3
    scratch = [index for index in layout.layer_indexes() if layout.get_info(index).layer >= 1000]
    assert scratch == []


def test_tie_contacts_one_per_site(tmp_path):
    layout = _finished(tmp_path, 970)
    contacts = _region(layout, TECH.CONT)
    under_rails = contacts.interacting(db.Region(db.Box(0, -RAIL, 1440, RAIL)))
    print(f"{under_rails.count()} contacts under VSS")
    assert under_rails.count() == 3


@pytest.mark.parametrize("width, site, expected", [(480, 480, 480), (481, 480, 960),
                                                  (959, 480, 960), (960, 480, 960)])
def test_site_width(width, site, expected):
    assert finish.site_width(width, site) == expected


def test_missing_label_fails(tmp_path):
    raw = tmp_path / "raw.gds"
    _write_raw(raw, 1440)
    cell = Cell("tiny_inv", ["A", "Y", "VDD", "VSS"], inputs=["A"], outputs=["Y"])
    with pytest.raises(finish.FinishError, match="port A"):
        finish.finish(raw, tmp_path / "tiny_inv.gds", cell, TECH, _landings(1440))
    assert not (tmp_path / "tiny_inv.gds").exists()


def test_wrong_top_cell_fails(tmp_path):
    raw = tmp_path / "raw.gds"
    _write_raw(raw, 1440)
    cell = Cell("other_cell", ["Y", "VDD", "VSS"], outputs=["Y"])
    with pytest.raises(finish.FinishError, match="other_cell"):
        finish.finish(raw, tmp_path / "other_cell.gds", cell, TECH, _landings(1440))


def test_pmos_outside_psd_fails(tmp_path):
    raw = tmp_path / "raw.gds"
    _write_raw(raw, 1440)
    layout = db.Layout()
    layout.read(str(raw))
    top = layout.top_cells()[0]
    top.shapes(layout.layer(*TECH.SCRATCH_PDIFFUSION)).insert(db.Box(300, 1800, 600, 2000))
    layout.write(str(raw))
    with pytest.raises(finish.FinishError, match="pSD"):
        finish.finish(raw, tmp_path / "tiny_inv.gds", _cell(), TECH, _landings(1440))


def test_small_pad_grows_to_its_area():
    pad = db.Region(db.Box(1000, 1000, 1260, 1260))
    grown = finish.grow_small_shapes(pad, 90000, 180, db.Box(0, 0, 3000, 3000), "Metal1")
    print(f"pad of {pad.area()} nm2 grew to {grown.area()} nm2: {grown.bbox()}")
    assert grown.count() == 1 and grown.area() >= 90000
    assert (pad - grown).is_empty()


def test_pad_just_at_its_area_is_left_alone():
    pad = db.Region(db.Box(1000, 1000, 1300, 1300))
    grown = finish.grow_small_shapes(pad, 90000, 180, db.Box(0, 0, 3000, 3000), "Metal1")
    assert grown.bbox() == db.Box(1000, 1000, 1300, 1300)


def test_pad_grows_away_from_a_neighbour():
    region = db.Region(db.Box(1000, 1000, 1260, 1260))
    region.insert(db.Box(1000, 1450, 1260, 2000))
    grown = finish.grow_small_shapes(region, 90000, 180, db.Box(0, 0, 3000, 3000), "Metal1")
    pad = grown.interacting(db.Region(db.Box(1100, 1100, 1101, 1101)))
    print(f"pad grew to {pad.bbox()}")
    assert pad.bbox().top == 1260 and pad.area() >= 90000


def test_boxed_in_pad_fails():
    region = db.Region(db.Box(1000, 1000, 1260, 1260))
    for box in (db.Box(1000, 1300, 1260, 1900), db.Box(1000, 400, 1260, 960),
                db.Box(1300, 1000, 1900, 1260), db.Box(400, 1000, 960, 1260)):
        region.insert(box)
    with pytest.raises(finish.FinishError, match="no free side"):
        finish.grow_small_shapes(region, 90000, 180, db.Box(0, 0, 3000, 3000), "Metal1")


def _gap_regions(second_box):
    regions = {TECH.ACTIV: db.Region(), TECH.GATPOLY: db.Region(), TECH.CONT: db.Region(),
               TECH.VIA1: db.Region(), TECH.METAL2: db.Region()}
    metal1 = db.Region(db.Box(0, 0, 260, 260))
    metal1.insert(second_box)
    return regions, metal1


def test_gap_within_one_net_is_filled():
    regions, metal1 = _gap_regions(db.Box(0, 390, 260, 650))
    regions[TECH.METAL1] = metal1.merged()
    # a poly line under both pads joins them into one net
    regions[TECH.GATPOLY] = db.Region(db.Box(-20, -20, 280, 670))
    regions[TECH.CONT] = db.Region(db.Box(50, 50, 210, 210)) + db.Region(db.Box(50, 440, 210, 600))
    filled = finish.fill_same_net_gaps(regions, TECH)
    print(f"filled {filled} gap(s)")
    assert filled >= 1
    assert regions[TECH.METAL1].space_check(180).count() == 0


def test_gap_between_two_nets_is_left():
    regions, metal1 = _gap_regions(db.Box(0, 390, 260, 650))
    regions[TECH.METAL1] = metal1.merged()
    filled = finish.fill_same_net_gaps(regions, TECH)
    print(f"filled {filled} gap(s) between two nets")
    assert filled == 0
    assert regions[TECH.METAL1].count() == 2


def test_landing_pad_at_the_pin(tmp_path):
    metal1 = _region(_finished(tmp_path, 1440), TECH.METAL1)
    pad = db.Region(db.Box(900 - 145, 1800 - 105, 900 + 145, 1800 + 105))
    print(f"Metal1 around Y: {metal1.interacting(pad).bbox()}")
    assert (pad - metal1).is_empty()


def test_landing_pad_turns_where_it_would_crowd_a_neighbour():
    metal1 = db.Region(db.Box(920, 500, 1080, 3000))
    metal1.insert(db.Box(1310, 1000, 1470, 2600))
    pads = finish.landing_pads(metal1, {"Y": db.Point(1000, 1800)}, TECH.landing_metal1_pad, 180, "tiny")
    print(f"pad {pads.bbox()}")
    assert pads.bbox() == db.Box(895, 1655, 1105, 1945)


def test_landing_pad_without_room_fails():
    metal1 = db.Region(db.Box(920, 500, 1080, 3000))
    for box in (db.Box(1270, 1000, 1430, 2600), db.Box(570, 1000, 730, 2600)):
        metal1.insert(box)
    with pytest.raises(finish.FinishError, match="no room for a Via1 landing pad .* pin Y"):
        finish.landing_pads(metal1, {"Y": db.Point(1000, 1800)}, TECH.landing_metal1_pad, 180, "tiny")


def test_landing_off_metal1_fails():
    metal1 = db.Region(db.Box(920, 500, 1080, 3000))
    with pytest.raises(finish.FinishError, match="pin Y .* is not on Metal1"):
        finish.landing_pads(metal1, {"Y": db.Point(2000, 1800)}, TECH.landing_metal1_pad, 180, "tiny")


def test_pin_without_a_recorded_landing_fails(tmp_path):
    raw = tmp_path / "raw.gds"
    _write_raw(raw, 1440)
    with pytest.raises(finish.FinishError, match="no landing for pin Y"):
        finish.finish(raw, tmp_path / "tiny_inv.gds", _cell(), TECH, {})


def test_landing_zone_by_hand():
    geometry = landing.Geometry.from_tech(TECH)
    up = finish.landing_zones({"Y": (1000, 1000, "up")}, geometry).bbox()
    down = finish.landing_zones({"Y": (1000, 1000, "down")}, geometry).bbox()
    print(f"zones: up {up}, down {down}")
    assert up == db.Box(1000 - 310, 1000 - 355, 1000 + 310, 1000 + 780)
    assert down == db.Box(1000 - 310, 1000 - 780, 1000 + 310, 1000 + 355)


def test_metal2_grows_away_from_a_landing():
    small = db.Region(db.Box(1000, 1000, 1200, 1200))
    zone = db.Region(db.Box(0, 1300, 3000, 3000))
    grown = finish.grow_small_shapes(small, 144000, 210, db.Box(0, 0, 3000, 3000), "Metal2",
                                     keep_out=zone)
    print(f"Metal2 grew to {grown.bbox()}")
    assert grown.area() >= 144000 and (grown & zone).is_empty()


def test_metal2_boxed_in_by_a_landing_fails():
    small = db.Region(db.Box(1000, 1000, 1200, 1200))
    zone = db.Region(db.Box(0, 0, 3000, 3000)) - db.Region(db.Box(990, 990, 1210, 1210))
    with pytest.raises(finish.FinishError, match="no free side"):
        finish.grow_small_shapes(small, 144000, 210, db.Box(0, 0, 3000, 3000), "Metal2", keep_out=zone)
