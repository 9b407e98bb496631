"""Characterisation command."""

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from exlatch import netlists
from exlatch.area import AreaError, boundary_area_um2
from exlatch.characterise import liberty, tables
from exlatch.characterise.cells import kind_of
from exlatch.characterise.corners import CornerError, kit_root, read_corners
from exlatch.characterise.library import Characteriser
from exlatch.characterise.ngspice import RunError, subckt_ports
from exlatch.characterise.runs import CharacteriseError


def main(argv=None, prog="exlatch.characterise") -> int:
    parser = argparse.ArgumentParser(prog=prog, description=__doc__)
    parser.add_argument("--cell", action="append", help="cell name (repeatable); default every library cell")
    parser.add_argument("--corner", action="append", help="corner name (repeatable); default every corner")
    parser.add_argument("--limits", default="signoff/exlatch.limits.toml", help="specification with the corners")
    parser.add_argument("--extracted", default="build/extracted", help="folder of signoff extract's netlists")
    parser.add_argument("--gds", default="build/gds", help="folder of the built GDS, for the areas")
    parser.add_argument("--out", default="build/lib", help="folder for CORNER/exlatch_CORNER.lib")
    parser.add_argument("--work", default="build/characterise", help="folder for the ngspice runs")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once")
    arguments = parser.parse_args(argv)

    # check every input before any run
    cells = {cell.name: cell for cell in netlists.library_cells()}
    names = arguments.cell or list(cells)
    try:
        corners = read_corners(Path(arguments.limits))
        if arguments.corner:
            unknown = [name for name in arguments.corner if name not in {corner.name for corner in corners}]
            if unknown:
                raise CornerError(f"unknown corner {', '.join(unknown)}; known: {', '.join(c.name for c in corners)}")
            corners = [corner for corner in corners if corner.name in arguments.corner]
        root = kit_root()
        unknown = [name for name in names if name not in cells]
        if unknown:
            raise KeyError(f"unknown cell {', '.join(unknown)}")
        # cells with no transistors get their area alone
        simulated = [name for name in names if cells[name].devices]
        for name in simulated:
            kind_of(name)
        areas = {name: boundary_area_um2(Path(arguments.gds) / f"{name}.gds", name) for name in names}
        for name in simulated:
            subckt_ports(Path(arguments.extracted) / f"{name}.spice", name)
    except (CornerError, KeyError, AreaError, RunError) as error:
        print(f"{prog}: {str(error).strip(chr(39))}", file=sys.stderr)
        return 2

    # simulate
    characteriser = Characteriser(simulated, corners, Path(arguments.extracted), Path(arguments.work), root,
                                  max(1, arguments.jobs), log=lambda text: print(text, flush=True))
    try:
        figures = characteriser.run()
    except (CharacteriseError, RunError) as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1

    # write one library per corner
    for corner in corners:
        slews, loads = tables.SLEWS_NS, tables.LOADS_PF
        text = liberty.library_text(corner, [figures.get((corner.name, name), cells[name]) for name in names], areas,
                                    slews, loads, tables.CONSTRAINT_SLEWS_NS)
        folder = Path(arguments.out) / corner.name
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{liberty.library_name(corner)}.lib"
        path.write_text(text)
        print(f"wrote {path} ({len(names)} cells)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
