"""Boundary area stand-in check."""

import klayout.db as db
import pytest

from exlatch import area

LIMITS = """
[[spec]]
name = "area_x"
figure = "exl_test_1.area_um2"
max = {limit}
unit = "um2"
"""


def draw_cell(folder, width_um, height_um=3.78, boundary=True, overhang_um=0.0):
    """Write exl_test_1 with a boundary and rails that overhang it."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("exl_test_1")
    width, height, overhang = (round(value * 1000) for value in (width_um, height_um, overhang_um))
    if boundary:
        cell.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, width, height))
    metal = layout.layer(8, 0)
    cell.shapes(metal).insert(db.Box(-overhang, -220, width + overhang, 220))
    cell.shapes(metal).insert(db.Box(-overhang, height - 220, width + overhang, height + 220))
    path = folder / "exl_test_1.gds"
    layout.write(str(path))
    return path


def run(tmp_path, limit, **drawing):
    (tmp_path / "limits.toml").write_text(LIMITS.format(limit=limit))
    draw_cell(tmp_path, **drawing)
    status = area.main(["--limits", str(tmp_path / "limits.toml"), "--gds", str(tmp_path)])
    print(f"limit {limit} um2, drawing {drawing}: exit {status}")
    return status


def test_hand_calculation(tmp_path):
    # 5.28 um by 3.78 um is 19.9584 um2, whatever overhangs the boundary
    path = draw_cell(tmp_path, 5.28, overhang_um=0.24)
    measured = area.boundary_area_um2(path, "exl_test_1")
    print(f"measured {measured} um2, hand 19.9584 um2")
    assert measured == pytest.approx(5.28 * 3.78, abs=1e-6)


def test_at_limit_passes(tmp_path):
    assert run(tmp_path, 19.9584, width_um=5.28) == 0


def test_just_past_limit_fails(tmp_path):
    assert run(tmp_path, 19.95, width_um=5.28) == 1


def test_missing_layout_fails(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS.format(limit=30))
    assert area.main(["--limits", str(tmp_path / "limits.toml"), "--gds", str(tmp_path)]) == 1


def test_missing_boundary_fails(tmp_path):
    assert run(tmp_path, 30, width_um=5.28, boundary=False) == 1


def test_garbled_limits_fail(tmp_path):
    (tmp_path / "limits.toml").write_text("[[spec]\nname = ")
    assert area.main(["--limits", str(tmp_path / "limits.toml"), "--gds", str(tmp_path)]) == 1


def test_limits_without_area_rows_fail(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "g"\nfigure = "guard_d2.fast_edge_ps"\nmin = 1\n')
    assert area.main(["--limits", str(tmp_path / "limits.toml"), "--gds", str(tmp_path)]) == 1


def test_garbled_layout_fails(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS.format(limit=30))
    (tmp_path / "exl_test_1.gds").write_bytes(b"not a layout")
    assert area.main(["--limits", str(tmp_path / "limits.toml"), "--gds", str(tmp_path)]) == 1
