"""Cell area from the drawn boundary."""

from __future__ import annotations

import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as db

from exlatch.layers import BOUNDARY

FIGURE_SUFFIX = ".area_um2"


class AreaError(RuntimeError):
    """An area that cannot be measured or a limit that cannot be read."""


def boundary_area_um2(gds: Path, cell_name: str) -> float:
    """Area inside prBoundary of the named top cell."""
    if not gds.is_file():
        raise AreaError(f"{cell_name}: there is no layout {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise AreaError(f"{cell_name}: cannot read {gds}: {error}") from None
    if not layout.has_cell(cell_name):
        raise AreaError(f"{cell_name}: {gds} has no cell of that name")
    cell = layout.cell(cell_name)
    layer = layout.find_layer(*BOUNDARY)
    if layer is None:
        raise AreaError(f"{cell_name}: {gds} has no prBoundary {BOUNDARY[0]}/{BOUNDARY[1]}")
    region = db.Region(cell.begin_shapes_rec(layer))
    if region.is_empty():
        raise AreaError(f"{cell_name}: prBoundary is empty in {gds}")
    region.merge()
    return round(region.area() * layout.dbu * layout.dbu, 6)


def area_rows(limits: Path) -> list[dict]:
    """Specification rows whose figure is a cell's area."""
    try:
        data = tomllib.loads(limits.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise AreaError(f"cannot read the limits {limits}: {error}") from None
    rows = [row for row in data.get("spec", []) if str(row.get("figure", "")).endswith(FIGURE_SUFFIX)]
    if not rows:
        raise AreaError(f"{limits} has no row on a cell's {FIGURE_SUFFIX}")
    return rows


def judge(row: dict, area: float) -> bool:
    if "max" in row and area > row["max"]:
        return False
    if "min" in row and area < row["min"]:
        return False
    return True


def main(argv=None, prog="exlatch.area") -> int:
    parser = argparse.ArgumentParser(prog=prog, description=__doc__)
    parser.add_argument("--limits", default="signoff/exlatch.limits.toml")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds files")
    arguments = parser.parse_args(argv)

    # read every row before judging
    try:
        rows = area_rows(Path(arguments.limits))
    except AreaError as error:
        print(f"area: FAIL {error}")
        return 1

    failed = 0
    for row in rows:
        cell_name = row["figure"][: -len(FIGURE_SUFFIX)]
        bounds = " ".join(f"{key} {row[key]}" for key in ("min", "max") if key in row)
        try:
            area = boundary_area_um2(Path(arguments.gds) / f"{cell_name}.gds", cell_name)
        except AreaError as error:
            print(f"area: FAIL {row.get('name', cell_name)}: {error}")
            failed += 1
            continue
        verdict = "pass" if judge(row, area) else "FAIL"
        failed += verdict != "pass"
        print(f"area: {verdict} {row.get('name', cell_name)}: {cell_name} {area:.4f} um2 inside prBoundary ({bounds})")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
