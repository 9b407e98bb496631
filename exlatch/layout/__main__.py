"""Cell layout command."""

from __future__ import annotations

import argparse
import logging
import re
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from exlatch import netlists
from exlatch.abstract import AbstractError, describe, unreachable
from exlatch.layout import draw, iterations_of
from exlatch.layout.finish import FinishError
from exlatch.layout.lclayout_run import LayoutError, LayoutResult, build
from exlatch.layout.paths import DRAW, LCLAYOUT, choose
from exlatch.layout.placement import PlacementError
from exlatch.layout.tech import TechError

FAILURES = (LayoutError, FinishError, PlacementError, TechError, draw.DrawError)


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
                        len(result.plan.slots), time.monotonic() - start, path=DRAW)


def by_rule(cell, out: Path, work: Path, tech: str | None, count: int) -> LayoutResult:
    """Build the cell on both paths and keep the layout that the path rule picks."""
    start = time.monotonic()
    drawn = draw_cell(cell, work / "drawn")
    candidate, failure, refused = None, None, []
    try:
        candidate = build(cell, work / LCLAYOUT, work, tech, count)
        refused = unreachable(describe(cell, candidate.gds))
    except (LayoutError, FinishError, PlacementError) as error:
        failure = str(error)
    except AbstractError as error:
        failure = f"the pin check cannot read its layout: {error}"
    choice = choose(drawn.width_um, candidate.width_um if candidate else None, failure, refused)
    kept = candidate if choice.path == LCLAYOUT else drawn
    out.mkdir(parents=True, exist_ok=True)
    final = out / f"{cell.name}.gds"
    shutil.copyfile(kept.gds, final)
    kept.gds = final
    kept.reason = choice.reason
    kept.seconds = time.monotonic() - start
    if candidate is not None:
        kept.iterations, kept.moved = candidate.iterations, candidate.moved
    kept.limit = count
    return kept


def lay_out(cell, path: str | None, out: str, work: str, tech: str | None, count: int | None):
    """One cell by the path rule or by the path given; an error is returned, not raised."""
    count = count or iterations_of(cell.name)
    try:
        if not cell.devices:
            result = draw_cell(cell, Path(out))
            result.reason = "no transistor for lclayout to place"
            return cell, result, None
        if path == DRAW:
            return cell, draw_cell(cell, Path(out)), None
        if path == LCLAYOUT:
            return cell, build(cell, Path(out), Path(work) / cell.name, tech, count), None
        return cell, by_rule(cell, Path(out), Path(work) / cell.name, tech, count), None
    except FAILURES as error:
        return cell, None, error


def describe_result(result: LayoutResult) -> str:
    text = (f"{result.cell}: {result.gds} {result.width_um:.2f} x {result.height_um:.2f} um "
            f"({result.area_um2:.2f} um2) by {result.path}, {result.seconds:.1f} s")
    if result.iterations:
        text += f", routed in {' + '.join(map(str, result.iterations))} iterations of {result.limit}"
    if result.moved:
        text += f", pin {', '.join(result.moved)} moved"
    if result.reason:
        text += f"; {result.reason}"
    return text


def main(argv=None, prog="exlatch.layout") -> int:
    parser = argparse.ArgumentParser(prog=prog, description=__doc__)
    parser.add_argument("--cell", action="append", default=[], help="cell name (repeatable)")
    parser.add_argument("--all", action="store_true", help="every library cell")
    parser.add_argument("--depth", action="append", help="bit delay depth (repeatable)")
    parser.add_argument("--out", default="build/gds", help="folder for finished GDS")
    parser.add_argument("--work", default="build/lclayout", help="folder for lclayout's files")
    parser.add_argument("--tech", help="lclayout technology file")
    parser.add_argument("--jobs", type=int, default=2, help="cells laid out at once")
    parser.add_argument("--path", choices=(LCLAYOUT, DRAW),
                        help="layout path for every cell named, instead of the path rule")
    parser.add_argument("--iterations", type=int,
                        help="route iterations that lclayout may take, instead of each cell's own count")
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
    jobs = [(cell, arguments.path, arguments.out, arguments.work, arguments.tech, arguments.iterations)
            for cell in chosen]

    failed = []
    with ProcessPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        futures = [pool.submit(lay_out, *job) for job in jobs]
        for future in as_completed(futures):
            cell, result, error = future.result()
            if error is not None:
                print(f"{prog}: {error}", file=sys.stderr)
                failed.append(cell.name)
                continue
            print(describe_result(result), flush=True)

    if failed:
        print(f"{prog}: no layout for {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
