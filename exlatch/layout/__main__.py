"""Cell layout command."""

from __future__ import annotations

import argparse
import logging
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from exlatch import netlists
from exlatch.layout import draw, path_of
from exlatch.layout.finish import FinishError
from exlatch.layout.lclayout_run import LayoutError, LayoutResult, build
from exlatch.layout.placement import PlacementError
from exlatch.layout.tech import TechError


GGLATCH_NAME = re.compile(r"exl_gglatch_d(\d+)_1$")


def library_by_name(depths) -> dict:
    return {cell.name: cell for cell in netlists.library_cells(depths)}


def resolve(name: str, cells: dict):
    """A library cell by name; a bit of any depth is built on request."""
    if name in cells:
        return cells[name]
    match = GGLATCH_NAME.match(name)
    if match:
        return netlists.gglatch(match.group(1))
    return None


def draw_cell(cell, folder: Path) -> LayoutResult:
    """Draw a cell with klayout.db instead of lclayout."""
    start = time.monotonic()
    result = draw.draw_cell(cell)
    path = draw.write_layout(result, folder)
    return LayoutResult(cell.name, path, result.width / 1000, draw.ROW_HEIGHT / 1000,
                        len(result.plan.slots), time.monotonic() - start, path="draw")


def lay_out(cell, path: str, out: str, work: str, tech: str | None):
    """One cell by its layout path; an error is returned, not raised."""
    try:
        if path == "draw":
            return cell, draw_cell(cell, Path(out)), None
        return cell, build(cell, Path(out), Path(work) / cell.name, tech), None
    except (LayoutError, FinishError, PlacementError, TechError, draw.DrawError) as error:
        return cell, None, error


def main(argv=None, prog="exlatch.layout") -> int:
    parser = argparse.ArgumentParser(prog=prog, description=__doc__)
    parser.add_argument("--cell", action="append", default=[], help="cell name (repeatable)")
    parser.add_argument("--all", action="store_true", help="every library cell")
    parser.add_argument("--depth", action="append", help="bit delay depth (repeatable)")
    parser.add_argument("--out", default="build/gds", help="folder for finished GDS")
    parser.add_argument("--work", default="build/lclayout", help="folder for lclayout's files")
    parser.add_argument("--tech", help="lclayout technology file")
    parser.add_argument("--jobs", type=int, default=2, help="cells laid out at once")
    parser.add_argument("--path", choices=("lclayout", "draw"),
                        help="layout path for every cell named, instead of each cell's own")
    parser.add_argument("-v", "--verbose", action="store_true", help="show lclayout's log")
    arguments = parser.parse_args(argv)

    logging.basicConfig(level=logging.INFO if arguments.verbose else logging.WARNING,
                        format="%(levelname)s %(name)s: %(message)s")

    # resolve the cells before any layout work
    try:
        depths = [netlists.parse_depth(value)
                  for value in (arguments.depth or netlists.RELEASED_DEPTHS)]
    except netlists.DepthError as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 2
    cells = library_by_name(depths)
    names = list(cells) if arguments.all else arguments.cell
    if not names:
        parser.error("name a cell with --cell or use --all")
    chosen = []
    for name in names:
        try:
            cell = resolve(name, cells)
        except netlists.DepthError as error:
            print(f"{prog}: {error}", file=sys.stderr)
            return 2
        if cell is None:
            print(f"{prog}: unknown cell {name}; known: {', '.join(cells)}",
                  file=sys.stderr)
            return 2
        chosen.append(cell)

    # draw runs in Python, so each cell gets a process of its own
    jobs = [(cell, arguments.path or path_of(cell.name), arguments.out, arguments.work, arguments.tech)
            for cell in chosen]

    failed = []
    with ProcessPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        for cell, result, error in pool.map(lay_out, *zip(*jobs)):
            if error is not None:
                print(f"{prog}: {error}", file=sys.stderr)
                failed.append(cell.name)
                continue
            print(f"{result.cell}: {result.gds} {result.width_um:.2f} x {result.height_um:.2f} um "
                  f"({result.area_um2:.2f} um2) by {result.path}, {result.seconds:.1f} s", flush=True)

    if failed:
        print(f"{prog}: no layout for {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
