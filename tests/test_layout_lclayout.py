"""lclayout driver."""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import networkx as nx
import pytest

from exlatch import abstract
from exlatch.layout import landing, lclayout_run, placement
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
    seen = landing.symmetric({"via": {"wire", "via"}, "wire": {"wire"}})
    print(f"conflicts after: {seen}")
    assert "via" in seen["wire"] and "wire" in seen["via"]
    assert seen["via"] == {"via", "wire"}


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
    result = lclayout_run.build(_inverter(), tmp_path / "gds", tmp_path / "work", None, 60)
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
        lclayout_run.build(_inverter(), out, tmp_path / "work", tech_path, 60)
    print(caught.value)
    assert "tiny_inv" in str(caught.value)
    assert not (out / "tiny_inv.gds").exists()


CASES = Path(__file__).parent / "cases" / "layout"
GEOMETRY = landing.Geometry.from_tech(load_tech())

# Run lclayout's own router alone, with no landings, as the driver did before them.
PLAIN_ROUTER = """
import sys
from pathlib import Path
from exlatch.layout import landing, lclayout_run

def plain(self, graph, signals, reserved_nodes=None, node_conflict=None, equivalent_nodes=None,
          is_virtual_node_fn=None):
    return self.make_router(self.iterations).route(
        graph, signals, reserved_nodes=reserved_nodes, node_conflict=landing.symmetric(node_conflict),
        is_virtual_node_fn=is_virtual_node_fn)

landing.LandingRouter.route = plain
work = Path(sys.argv[1])
lclayout_run.place_and_route("clocked_inverter", work / "clocked_inverter.neutral.spice",
                             work / "clocked_inverter.placement.json", work, None, 60)
"""


def read_case(name: str) -> Cell:
    """A test cell from its SPICE netlist, with the placement role as each device's last field."""
    cell = None
    inputs, outputs = [], []
    for line in (CASES / f"{name}.spice").read_text().splitlines():
        fields = line.split()
        if fields[:2] == ["*", "inputs"]:
            inputs = fields[2:]
        elif fields[:2] == ["*", "outputs"]:
            outputs = fields[2:]
        elif fields and fields[0] == ".subckt":
            cell = Cell(fields[1], fields[2:], inputs=inputs, outputs=outputs)
        elif fields and fields[0].startswith("M"):
            name, drain, gate, source, _bulk, model, width, _length, role = fields
            kind = "n" if "nmos" in model else "p"
            cell.devices.append(Device(name, kind, drain, gate, source, float(width[2:-1]), role))
    return cell


def covered_pins(raw_gds: Path) -> list[str]:
    """Signal pins of a raw lclayout cell where Metal2 leaves no room for a via and its patch."""
    tech = load_tech()
    layout = db.Layout()
    layout.read(str(raw_gds))
    top = layout.top_cells()[0]
    metal2 = db.Region(top.begin_shapes_rec(layout.layer(*tech.METAL2))).merged()
    covered = []
    for shape in top.shapes(layout.layer(*tech.SCRATCH_LABEL)).each():
        if not shape.is_text() or shape.text.string in ("VDD", "VSS"):
            continue
        text = shape.text
        free = []
        for variant in landing.VARIANTS:
            left, right, bottom, top_edge = GEOMETRY.metal2_box(variant)
            box = db.Box(text.x + left, text.y + bottom, text.x + right, text.y + top_edge)
            free.append((db.Region(box).sized(GEOMETRY.metal2_space - 1) & metal2).is_empty())
        if not any(free):
            covered.append(text.string)
    return sorted(covered)


def test_pins_that_lclayout_alone_covers_get_landings(tmp_path):
    cell = read_case("clocked_inverter")

    # lclayout's own router
    plain = tmp_path / "plain"
    plain.mkdir()
    (plain / "clocked_inverter.neutral.spice").write_text(lclayout_run.neutral_spice(cell))
    placement.write_placement(cell, plain / "clocked_inverter.placement.json")
    environment = dict(os.environ, PYTHONHASHSEED="0", PYTHONPATH=str(lclayout_run.PROJECT_ROOT))
    command = lclayout_run._fixed_address_prefix() + [sys.executable, "-c", PLAIN_ROUTER, str(plain)]
    finished = subprocess.run(command, env=environment, capture_output=True, text=True)
    assert finished.returncode == 0, finished.stdout[-2000:] + finished.stderr[-2000:]
    before = covered_pins(plain / "clocked_inverter.gds")
    print(f"lclayout's router alone covers pin {', '.join(before)}")
    assert before

    # with landings
    result = lclayout_run.build(cell, tmp_path / "gds", tmp_path / "work", None, 60)
    after = covered_pins(tmp_path / "work" / "clocked_inverter.gds")
    refused = abstract.unreachable(abstract.describe(cell, result.gds))
    print(f"with landings: covered {after}, refused by the pin check {refused}, "
          f"routed in {result.iterations} iterations, landings moved {result.moved}")
    assert after == [] and refused == []
