"""Drawn cell layouts."""

import dataclasses
import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from exlatch import netlists
from exlatch.layout import draw

RELEASED = ["exl_celem2_1", "exl_gglatch_d2_1", "exl_gglatch_d4_1", "exl_wcgate_1", "exl_wldrv_1", "exl_rdrv_1"]


def draw_without_layout(name, folder):
    """Write one cell's GDS and return its result less the layout, which cannot cross processes."""
    return dataclasses.replace(draw.write_cell(name, folder), layout=None)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    cells = {}
    # draw the cells side by side, since the drivers try several device orders
    print(f"drawing {', '.join(RELEASED)}")
    with ProcessPoolExecutor(max_workers=min(len(RELEASED), os.cpu_count() or 1)) as pool:
        results = dict(zip(RELEASED, pool.map(draw_without_layout, RELEASED, [folder] * len(RELEASED))))
    for name in RELEASED:
        result = results[name]
        layout = db.Layout()
        layout.read(str(folder / f"{name}.gds"))
        cells[name] = (result, layout)
    return cells


def region(layout, spec):
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()


# size
@pytest.mark.parametrize("name", RELEASED)
def test_size_is_whole_sites(drawn, name):
    result, layout = drawn[name]
    assert [cell.name for cell in layout.top_cells()] == [name]
    boundary = region(layout, draw.BOUNDARY).bbox()
    print(f"{name}: {boundary.width()} x {boundary.height()} nm, {result.area_um2:.2f} um2")
    assert (boundary.left, boundary.bottom) == (0, 0)
    assert boundary.width() % 480 == 0
    assert boundary.height() == 3780


def test_cell_width_rounds_up_just_past_a_site():
    pitch = 520
    exact = 13 * 480
    slots = (exact - 2 * draw.EDGE_MARGIN) / pitch
    print(f"{slots:.3f} slots fill {exact} nm exactly")
    fitting = int(slots)
    assert draw.cell_width(fitting, pitch) <= exact
    assert draw.cell_width(fitting + 1, pitch) > exact
    assert draw.cell_width(fitting + 1, pitch) % 480 == 0


def test_best_routing_prefers_reachable_pins_then_width_then_vias():
    narrow_blocked = ((1, 4800, 2), "narrow, one pin blocked")
    wide_clear = ((0, 5280, 9), "wide, every pin reachable")
    few_vias = ((0, 5280, 4), "same width, fewer vias")
    for entries in ([narrow_blocked, wide_clear], [wide_clear, narrow_blocked]):
        assert draw.best_routing(entries) is wide_clear
    for entries in ([wide_clear, few_vias], [few_vias, wide_clear]):
        assert draw.best_routing(entries) is few_vias
    print("blocked pins count before width, and width before vias")


# rails, wells and implants at the side edges
@pytest.mark.parametrize("name", RELEASED)
def test_rails_and_well_reach_both_edges(drawn, name):
    _, layout = drawn[name]
    width = region(layout, draw.BOUNDARY).bbox().width()
    metal1 = region(layout, draw.METAL1_LAYER)
    for rail, y in (("VSS", 0), ("VDD", 3780)):
        print(f"{name}: {rail} rail across {width} nm")
        assert (db.Region(db.Box(0, y - 220, width, y + 220)) - metal1).is_empty()
    nwell = region(layout, draw.NWELL).bbox()
    psd = region(layout, draw.PSD).bbox()
    print(f"{name}: NWell {nwell}, pSD {psd}")
    assert nwell.left <= -240 and nwell.right >= width + 240
    assert psd.left <= -70 and psd.right >= width + 70


@pytest.mark.parametrize("name", RELEASED)
def test_every_port_is_labelled_on_metal1(drawn, name):
    result, layout = drawn[name]
    top = layout.top_cell()
    texts = {shape.text.string for shape in top.shapes(layout.layer(*draw.METAL1_TEXT)).each()}
    print(f"{name}: labels {sorted(texts)}")
    probed = {net for net in draw.PROBED_NETS if any(net in (d.drain, d.gate, d.source) for d in result.cell.devices)}
    assert texts == set(result.cell.ports) | probed
    assert (region(layout, draw.METAL1_PIN) - region(layout, draw.METAL1_LAYER)).is_empty()


@pytest.mark.parametrize("name", [name for name in RELEASED if "gglatch" in name])
def test_yd_label_sits_on_its_net(drawn, name):
    _, layout = drawn[name]
    top = layout.top_cell()
    labels = [shape.text for shape in top.shapes(layout.layer(*draw.METAL1_TEXT)).each() if shape.text.string == "YD"]
    print(f"{name}: YD labelled at {[str(label.trans) for label in labels]}")
    assert len(labels) == 1
    spot = labels[0].trans.disp
    metal = region(layout, draw.METAL1_LAYER)
    assert metal.interacting(db.Region(db.Box(spot.x - 1, spot.y - 1, spot.x + 1, spot.y + 1))).count() == 1
    assert (region(layout, draw.METAL1_PIN) & db.Region(db.Box(spot.x - 1, spot.y - 1, spot.x + 1, spot.y + 1))).is_empty()


@pytest.mark.parametrize("name", RELEASED)
def test_every_via_has_both_metals(drawn, name):
    _, layout = drawn[name]
    vias = region(layout, draw.VIA1)
    print(f"{name}: {vias.count()} vias")
    assert (vias - region(layout, draw.METAL1_LAYER)).is_empty()
    assert (vias - region(layout, draw.METAL2_LAYER)).is_empty()


@pytest.mark.parametrize("name", RELEASED)
def test_every_signal_pin_has_a_via_spot(drawn, name):
    result, _ = drawn[name]
    print(f"{name}: {result.blocked_pins} pins without a spot clear of the cell's Metal2")
    assert result.blocked_pins == 0


# guarded node spacing
@pytest.mark.parametrize("name", ["exl_gglatch_d2_1", "exl_gglatch_d4_1"])
def test_drawn_bit_has_y_and_yd_at_opposite_ends(drawn, name):
    result, _ = drawn[name]
    last = len(result.plan.slots)
    for kind in "np":
        assert result.sites[(kind, 0)] == "Q_N"
        assert result.sites[(kind, last)] == "YD"
    # each diffusion reaches from its end site to the edge of the first gate
    distance = ((last - 1) * result.pitch + draw.GATE_LENGTH) / 1000
    print(f"{name}: Q_N and YD diffusions {distance:.2f} um apart")
    assert distance >= 1.5


@pytest.mark.parametrize("depth", [2, 4, 6])
def test_every_order_has_y_and_yd_at_opposite_ends(depth):
    cell = netlists.gglatch(depth)
    orders = draw.plans(cell)
    print(f"depth {depth}: {len(orders)} orders of {len(orders[0].slots)} columns")
    for plan in orders:
        first, last = plan.slots[0], plan.slots[-1]
        assert first.nmos.left == first.pmos.left == "Q_N"
        assert last.nmos.right == last.pmos.right == "YD"
        inner = {net for slot in plan.slots[1:-1] if slot
                 for half in (slot.nmos, slot.pmos) if half for net in (half.left, half.right)}
        assert "Q_N" not in inner and "YD" not in inner


# refused input
def test_unknown_cell_is_refused(capsys):
    status = draw.main(["--cell", "exl_nosuch_1", "--out", "unused"])
    message = capsys.readouterr().err
    print(message.strip())
    assert status != 0
    assert "exl_nosuch_1" in message


def test_odd_depth_is_refused(capsys):
    status = draw.main(["--cell", "exl_gglatch_d3_1", "--out", "unused"])
    message = capsys.readouterr().err
    print(message.strip())
    assert status != 0
    assert "odd" in message


def test_no_cell_is_refused(capsys):
    assert draw.main([]) != 0
    print(capsys.readouterr().err.strip())


def test_gate_on_a_rail_is_routed_to_the_rail():
    cell = netlists.wldrv()
    plan = draw.plans(cell)[0]
    drawing = draw.CellDrawing(cell, plan, draw.GATE_PITCHES[0])
    drawing.draw_frame()
    drawing.draw_devices()
    nets = drawing.terminals()
    kinds = {rail: [type(terminal).__name__ for terminal in nets[rail]] for rail in draw.RAILS}
    print(f"rail terminals {kinds}")
    assert kinds == {"VDD": ["FixedTerminal", "GateTerminal"], "VSS": ["FixedTerminal", "GateTerminal"]}


def test_gate_on_a_rail_without_its_diffusion_is_refused():
    cell = netlists.Cell("tie_only", ["A", "Y", "VDD", "VSS"], ["A"], ["Y"], [
        netlists.Device("MN", "n", "Y", "VDD", "A", 0.5, "pass"),
        netlists.Device("MP", "p", "Y", "A", "VDD", 0.5, "pass")])
    plan = draw.Plan([draw.Column(draw.Half(cell.devices[0], "A", "Y"), None), None,
                      draw.Column(None, draw.Half(cell.devices[1], "VDD", "Y"))], None, None)
    drawing = draw.CellDrawing(cell, plan, draw.GATE_PITCHES[0])
    drawing.draw_frame()
    drawing.draw_devices()
    # the pMOS source is on VDD, so VDD has diffusion here; take it away
    drawing.strips.pop("VDD")
    with pytest.raises(draw.DrawError, match="no VDD diffusion"):
        drawing.terminals()
    print("a gate on VDD with no VDD diffusion in the cell is refused")


def test_unknown_role_is_refused():
    cell = netlists.gglatch(2)
    cell.devices[0] = dataclasses.replace(cell.devices[0], role="mystery")
    with pytest.raises(draw.DrawError, match="mystery"):
        draw.plans(cell)
    print("a bit with an unknown role is refused")


@pytest.mark.parametrize("kind, fits, too_wide", [("n", 0.96, 0.965), ("p", 1.24, 1.245)])
def test_widest_device_that_fits_the_row(kind, fits, too_wide):
    device = netlists.Device("M1", kind, "Y", "A", "VSS" if kind == "n" else "VDD", fits, "inverter")
    low, high = draw.device_rows(device)
    print(f"{kind}MOS {fits} um fits from {low} to {high} nm; {too_wide} um is refused")
    assert high - low == round(fits * 1000)
    with pytest.raises(draw.DrawError, match="exceeds"):
        draw.device_rows(dataclasses.replace(device, width_um=too_wide))


def test_narrowest_device_that_can_be_contacted():
    device = netlists.Device("M1", "n", "Y", "A", "VSS", 0.30, "inverter")
    draw.device_rows(device)
    with pytest.raises(draw.DrawError, match="narrow"):
        draw.device_rows(dataclasses.replace(device, width_um=0.295))
    print("0.30 um is drawn and 0.295 um is refused")


PLAIN = ["exl_tap_1", "exl_fill_1", "exl_fill_2", "exl_fill_4"]
COMPARED = (draw.ACTIV, draw.GATPOLY, draw.METAL1_LAYER)


def layer_regions(layout, cell):
    return [db.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged() for spec in COMPARED]


@pytest.mark.parametrize("name", PLAIN)
def test_plain_cells_differ_from_every_kit_cell_of_their_width(name, tmp_path):
    # signoff's original check leaves out cells with no device, so this stands in for it
    kit_gds = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
    assert kit_gds.is_file(), f"no kit GDS at {kit_gds}"
    result = draw.write_cell(name, tmp_path)
    ours = db.Layout()
    ours.read(str(tmp_path / f"{name}.gds"))
    mine = layer_regions(ours, ours.cell(name))

    kit = db.Layout()
    kit.read(str(kit_gds))
    boundary = kit.layer(*draw.BOUNDARY)
    same_width = [cell for cell in kit.each_cell() if cell.name.startswith("sg13g2_")
                  and db.Region(cell.begin_shapes_rec(boundary)).bbox().width() == result.width]
    print(f"{name}: compared with {sorted(cell.name for cell in same_width)}")
    assert same_width
    for cell in same_width:
        theirs = layer_regions(kit, cell)
        assert any((a ^ b).count() for a, b in zip(mine, theirs)), f"{name} equals {cell.name} in Activ, GatPoly and Metal1"
