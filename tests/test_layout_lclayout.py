"""lclayout driver."""

import klayout.db as db
import networkx as nx
import pytest

from exlatch.layout import lclayout_run
from exlatch.layout.tech import DEFAULT_TECH, load_tech
from exlatch.netlists import Cell, Device


def _inverter():
    cell = Cell("tiny_inv", ["A", "Y", "VDD", "VSS"], inputs=["A"], outputs=["Y"])
    cell.devices = [Device("MN", "n", "Y", "A", "VSS", 0.30, "inverter"),
                    Device("MP", "p", "Y", "A", "VDD", 0.45, "inverter")]
    return cell


def test_neutral_netlist_names_the_channel_first():
    text = lclayout_run.neutral_spice(_inverter())
    print(text)
    lines = [line for line in text.splitlines() if line.startswith("M")]
    assert lines == ["MMN Y A VSS VSS NMOS W=0.300u L=0.130u",
                     "MMP Y A VDD VDD PMOS W=0.450u L=0.130u"]
    assert "sg13_lv" not in text


def test_route_through_pin_node_is_a_wormhole():
    tree = nx.Graph()
    tree.add_edge(("metal1", (0, 0)), (None, ("virtual_pin", "A", 0)))
    assert not lclayout_run._has_wormhole(tree)
    tree.add_edge((None, ("virtual_pin", "A", 0)), ("metal1", (520, 0)))
    print(f"pin node degree {tree.degree((None, ('virtual_pin', 'A', 0)))}")
    assert lclayout_run._has_wormhole(tree)


def test_conflicts_are_made_symmetric():
    seen = {}

    class Recorder:
        def route(self, graph, signals, reserved_nodes=None, node_conflict=None,
                  equivalent_nodes=None, is_virtual_node_fn=None):
            seen.update(node_conflict)
            return {}

    router = lclayout_run._SymmetricConflicts(Recorder())
    router.route(None, {}, node_conflict={"via": {"wire", "via"}, "wire": {"wire"}})
    print(f"conflicts after: {seen}")
    assert "via" in seen["wire"] and "wire" in seen["via"]


class _FakeLayout:
    def __init__(self, x, y, width, tech):
        centre = (x + 1) * tech.unit_cell_width
        bottom = tech.transistor_offset_y
        if y == 1:
            bottom = tech.unit_cell_height - tech.transistor_offset_y - width
        self.location = (x, y)
        self._active_box = db.Box(centre - 410, bottom, centre + 410, bottom + width)


@pytest.mark.parametrize("row", [0, 1])
def test_wider_neighbour_is_cut_back_from_the_gate(row):
    tech = load_tech()
    narrow = _FakeLayout(0, row, 300, tech)
    wide = _FakeLayout(1, row, 740, tech)
    cuts = lclayout_run._step_cuts({"narrow": narrow, "wide": wide}, tech)
    print(f"row {row}: cuts {cuts}")
    assert list(cuts) == [(1, row)]
    (cut,) = cuts[(1, row)]
    assert cut.left == wide._active_box.left
    assert cut.right == 520 + 65 + 70
    if row == 0:
        assert (cut.bottom, cut.top) == (narrow._active_box.top, wide._active_box.top)
    else:
        assert (cut.bottom, cut.top) == (wide._active_box.bottom, narrow._active_box.bottom)


def test_equal_neighbours_are_not_cut():
    tech = load_tech()
    layouts = {"left": _FakeLayout(0, 0, 600, tech), "right": _FakeLayout(1, 0, 600, tech)}
    assert lclayout_run._step_cuts(layouts, tech) == {}


def test_small_cell_is_laid_out(tmp_path):
    result = lclayout_run.build(_inverter(), tmp_path / "gds", tmp_path / "work")
    print(f"{result.cell}: {result.width_um} x {result.height_um} um in {result.seconds:.1f} s")
    layout = db.Layout()
    layout.read(str(result.gds))
    assert [cell.name for cell in layout.top_cells()] == ["tiny_inv"]
    assert round(result.width_um * 1000) % 480 == 0


def test_failed_lclayout_run_leaves_no_gds(tmp_path):
    tech_path = tmp_path / "offgrid.py"
    tech_path.write_text(DEFAULT_TECH.read_text().replace(
        "grid_offset_x = routing_grid_pitch_x\n", "grid_offset_x = 100\n"))
    out = tmp_path / "gds"
    out.mkdir()
    (out / "tiny_inv.gds").write_text("stale")
    with pytest.raises(lclayout_run.LayoutError) as caught:
        lclayout_run.build(_inverter(), out, tmp_path / "work", tech_path)
    print(caught.value)
    assert "tiny_inv" in str(caught.value)
    assert not (out / "tiny_inv.gds").exists()
