"""Block generator tests."""

import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from exlatch.array import flow, netlist, sampler, stream
from exlatch.array.__main__ import main
from exlatch.array.plan import Block, Instance, PlanError, Port, read_macro

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/array"
CONFIG = CASES / "sampler.toml"


def macro(name):
    return read_macro(CASES / f"{name}.lef", name)


def test_row_on_site_grid():
    # 0.49 um ends just past one site, so the next cell starts two sites on
    cells = [macro("exl_testgate_1"), macro("exl_testodd_1"), macro("exl_testgate_1")]
    block = Block("grid", [[Instance(f"u{index}", cell, {}) for index, cell in enumerate(cells)]])
    placed = block.placements()
    print("sites:", [(placement.instance.name, placement.site) for placement in placed])
    assert [placement.site for placement in placed] == [0, 2, 4]
    assert all(placement.x_nm % 480 == 0 for placement in placed)
    assert cells[1].sites == 2
    assert block.width_sites == 6


def test_cell_exactly_on_site_boundary():
    cell = macro("exl_testfill_1")
    print(f"{cell.name}: {cell.width_nm} nm, {cell.sites} site")
    assert cell.sites == 1


def test_alternate_rows_flipped():
    cell = macro("exl_testgate_1")
    block = Block("rows", [[Instance(f"r{row}", cell, {})] for row in range(4)])
    placed = block.placements()
    print("rows:", [(placement.row, placement.orientation, placement.y_nm) for placement in placed])
    assert [placement.orientation for placement in placed] == ["R0", "MX", "R0", "MX"]
    assert [placement.y_nm for placement in placed] == [0, 3780, 7560, 11340]


def test_every_row_cell_in_netlist():
    cells = sampler.row_cells(CONFIG, ROOT)
    names = [cell.name for cell in cells]
    print("row cells:", names)
    assert "exl_testblock_1" not in names
    assert set(names) == {"exl_testbit_1", "exl_testgate_1", "exl_testfill_1", "exl_testodd_1"}

    block = sampler.sampler(cells)
    text = netlist.verilog(block)
    for name in names:
        assert re.search(rf"^\s+{name} \w+ \(", text, re.M), f"{name} is not in the netlist"
    assert "exl_testblock_1" not in text


def test_word_row_shares_word_lines():
    block = sampler.sampler(sampler.row_cells(CONFIG, ROOT), bits=3)
    ports = {port.name: port.direction for port in block.ports}
    print("ports:", sorted(ports))
    assert ports["testbit_W"] == "input" and ports["testbit_W_N"] == "input"
    assert [ports[f"testbit_Q_N{index}"] for index in range(3)] == ["output"] * 3
    assert [ports[f"testbit_D{index}"] for index in range(3)] == ["input"] * 3
    bits = block.rows[0]
    assert {bit.nets["W"] for bit in bits} == {"testbit_W"}
    assert len({bit.nets["D"] for bit in bits}) == 3


def test_missing_cell_refused():
    block = sampler.sampler(sampler.row_cells(CONFIG, ROOT))
    block.rows = [[instance for instance in row if instance.macro.name != "exl_testgate_1"]
                  for row in block.rows]
    with pytest.raises(PlanError, match="no instance of exl_testgate_1") as error:
        sampler.require_every_cell(block, ["exl_testbit_1", "exl_testgate_1"])
    print("refused:", error.value)


def test_missing_lef_refused(tmp_path):
    for path in CASES.glob("*.lef"):
        shutil.copy(path, tmp_path)
    (tmp_path / "exl_testgate_1.lef").unlink()
    config = tmp_path / "sampler.toml"
    config.write_text(CONFIG.read_text().replace("tests/cases/array", str(tmp_path)))
    with pytest.raises(PlanError, match=re.escape(str(tmp_path / "exl_testgate_1.lef"))) as error:
        sampler.sampler(sampler.row_cells(config, ROOT))
    print("refused:", error.value)


def test_garbled_lef_refused(tmp_path):
    path = tmp_path / "exl_testgate_1.lef"
    path.write_text((CASES / "exl_testgate_1.lef").read_text().replace("SIZE 0.96 BY 3.78 ;", ""))
    with pytest.raises(PlanError, match="no SIZE") as error:
        read_macro(path, "exl_testgate_1")
    print("refused:", error.value)

    path.write_text((CASES / "exl_testgate_1.lef").read_text().replace("BY 3.78", "BY 7.56"))
    with pytest.raises(PlanError, match="not one 3.78 um row") as error:
        read_macro(path, "exl_testgate_1")
    print("refused:", error.value)


def test_missing_config_refused(tmp_path):
    with pytest.raises(PlanError, match="no signoff configuration") as error:
        sampler.row_cells(tmp_path / "none.toml")
    print("refused:", error.value)


def test_port_must_reach_a_pin():
    cell = macro("exl_testgate_1")
    block = Block("loose", [[Instance("u0", cell, {"A": "a", "Y": "y"})]], [Port("a", "input"), Port("z", "input")])
    with pytest.raises(PlanError, match="port z reaches no pin"):
        block.check()


def test_script_places_on_grid(tmp_path):
    cells = sampler.row_cells(CONFIG, ROOT)
    block = sampler.sampler(cells)
    text = flow.script(block, cells, flow.Kit(tmp_path), tmp_path / "b.v", 1)
    entries = re.findall(r"^\s+\{(\S+) (\S+) (\S+) (R0|MX)\}$", text, re.M)
    print(f"{len(entries)} placements, first {entries[:2]}")
    assert len(entries) == len(block.instances)
    for name, x, y, orientation in entries:
        x_nm, y_nm = round(float(x) * 1000), round(float(y) * 1000)
        assert (x_nm - flow.MARGIN_X_NM) % 480 == 0, name
        assert (y_nm - flow.MARGIN_Y_NM) % 3780 == 0, name
        assert (orientation == "MX") == (((y_nm - flow.MARGIN_Y_NM) // 3780) % 2 == 1), name


def test_router_summary_needs_its_line(tmp_path):
    log = tmp_path / "openroad.log"
    log.write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(PlanError, match="does not say"):
        flow.router_summary(log)
    log.write_text("detailed_route: 3 violations left\n")
    assert flow.router_summary(log) == "3 routing violations left"


def draw_test_gate(folder, name="exl_testgate_1"):
    """A GDS of the test gate: boundary, rails and one pin patch."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, 960, 3780))
    metal1 = layout.layer(8, 0)
    for box in (db.Box(0, -220, 960, 220), db.Box(0, 3560, 960, 4000), db.Box(200, 1600, 360, 2000)):
        cell.shapes(metal1).insert(box)
    cell.shapes(layout.layer(1, 0)).insert(db.Box(300, 500, 700, 900))
    path = folder / "exl_testgate_1.gds"
    layout.write(str(path))
    return path


def stream_case(tmp_path, gds):
    kit = flow.Kit.from_environment()
    out = tmp_path / "block.gds"
    return stream.stream(CASES / "stream.def", "exl_streamtest", [kit.tech_lef, CASES / "exl_testgate_1.lef"],
                         {"exl_testgate_1": gds}, kit.layer_map, out)


def test_stream_takes_cell_layout(tmp_path):
    path = stream_case(tmp_path, draw_test_gate(tmp_path))
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("exl_streamtest")
    called = {layout.cell(index).name for index in top.called_cells()}
    print("cells under the top:", called)
    assert called == {"exl_testgate_1"}
    activ = db.Region(top.begin_shapes_rec(layout.layer(1, 0)))
    print("Activ in the block:", [str(box) for box in activ.each()])
    # u0 at (0.96, 1.26) as drawn, u1 at (0.96, 5.04) mirrored about x within its row
    assert sorted(str(polygon.bbox()) for polygon in activ.each()) == \
        sorted(["(1260,1760;1660,2160)", "(1260,7920;1660,8320)"])


def test_stream_missing_gds_refused(tmp_path):
    with pytest.raises(PlanError, match="no file .*exl_testgate_1.gds") as error:
        stream_case(tmp_path, tmp_path / "exl_testgate_1.gds")
    print("refused:", error.value)


def test_stream_wrong_cell_refused(tmp_path):
    path = draw_test_gate(tmp_path, name="exl_other_1")
    with pytest.raises(PlanError, match="holds no cell exl_testgate_1") as error:
        stream_case(tmp_path, path)
    print("refused:", error.value)


def test_command_plans_without_tools(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    status = main(["sampler", "--config", str(CONFIG), "--out", str(tmp_path), "--plan-only"])
    printed = capsys.readouterr()
    print(printed.out, printed.err)
    assert status == 0
    assert (tmp_path / "exlatch_sampler/exlatch_sampler.v").is_file()
    assert (tmp_path / "exlatch_sampler/exlatch_sampler.tcl").is_file()


def test_command_refuses_missing_config(tmp_path, capsys):
    status = main(["sampler", "--config", str(tmp_path / "none.toml"), "--out", str(tmp_path)])
    printed = capsys.readouterr()
    print(printed.err)
    assert status == 2
    assert "no signoff configuration" in printed.err
    assert not any(tmp_path.iterdir())


def test_equal_cells_sees_one_shape_moved(tmp_path):
    first = db.Layout()
    first.read(str(draw_test_gate(tmp_path)))
    second = db.Layout()
    second.read(str(draw_test_gate(tmp_path)))
    assert stream.equal_cells(first.cell("exl_testgate_1"), second.cell("exl_testgate_1"))

    # move the Activ by 5 nm in the second copy
    cell = second.cell("exl_testgate_1")
    cell.shapes(second.layer(1, 0)).transform(db.Trans(5, 0))
    print("Activ after the move:", [str(shape.box) for shape in cell.shapes(second.layer(1, 0)).each()])
    assert not stream.equal_cells(first.cell("exl_testgate_1"), cell)
    assert not stream.equal_cells(cell, first.cell("exl_testgate_1"))
