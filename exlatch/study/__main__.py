"""Study bench command."""

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from exlatch.characterise.corners import CornerError, read_corners
from exlatch.characterise.measure import MeasureError
from exlatch.characterise.ngspice import RunError
from exlatch.study import guard

BITS = ("exl_gglatch_d2_1", "exl_gglatch_d4_1")
STAGE_SHARE = 0.10


def agree(whole: float, parts: float, share: float = STAGE_SHARE) -> bool:
    """True when the sum of the parts lies within a share of the whole figure."""
    return whole > 0 and abs(parts - whole) <= share * whole


def run_guard(arguments, prog: str) -> int:
    # signoff gives the netlist, the models and a folder of its own
    if "SIGNOFF_NETLIST" in os.environ:
        edges = guard.measure_guard(guard.Simulator.from_signoff(os.environ), Path(os.environ["SIGNOFF_NETLIST"]),
                                    arguments.cell, Path(os.environ["SIGNOFF_DIR"]))
        print("\n".join(edges.lines()))
        return 0

    for corner in corners(arguments):
        folder = Path(arguments.work) / "guard" / corner.name / arguments.cell
        edges = guard.measure_guard(guard.Simulator.from_corner(corner),
                                    Path(arguments.extracted) / f"{arguments.cell}.spice", arguments.cell, folder)
        print("\n".join(f"{corner.name} {arguments.cell} {line}" for line in edges.lines()), flush=True)
    return 0


def run_stages(arguments, prog: str) -> int:
    failed = 0
    for corner in corners(arguments):
        for cell in BITS:
            folder = Path(arguments.work) / "stages" / corner.name / cell
            whole, parts = guard.stage_sum(guard.Simulator.from_corner(corner),
                                           Path(arguments.extracted) / f"{cell}.spice", cell, folder)
            for edge in ("rise", "fall"):
                end_to_end, summed = getattr(whole, f"{edge}_ps"), getattr(parts, f"{edge}_ps")
                verdict = "agrees" if agree(end_to_end, summed) else "DIFFERS"
                failed += verdict != "agrees"
                print(f"{corner.name} {cell} {edge}: end to end {end_to_end:.2f} ps, sum of stages {summed:.2f} ps, "
                      f"{verdict} within {STAGE_SHARE:.0%}", flush=True)
    return 1 if failed else 0


def corners(arguments):
    found = read_corners(Path(arguments.limits))
    if arguments.corner:
        unknown = set(arguments.corner) - {corner.name for corner in found}
        if unknown:
            raise CornerError(f"unknown corner {', '.join(sorted(unknown))}")
        found = [corner for corner in found if corner.name in arguments.corner]
    return found


def main(argv=None, prog="exlatch.study") -> int:
    parser = argparse.ArgumentParser(prog=prog, description=__doc__)
    parser.add_argument("bench", choices=("guard", "stages"), help="guard delay of one bit, or the stage-sum check")
    parser.add_argument("--cell", help="bit to measure (guard)")
    parser.add_argument("--corner", action="append", help="corner name (repeatable); default every corner")
    parser.add_argument("--limits", default="signoff/exlatch.limits.toml", help="specification with the corners")
    parser.add_argument("--extracted", default="build/extracted", help="folder of signoff extract's netlists")
    parser.add_argument("--work", default="build/study", help="folder for the runs")
    arguments = parser.parse_args(argv)
    if arguments.bench == "guard" and arguments.cell not in BITS:
        print(f"{prog}: guard needs --cell, one of {', '.join(BITS)}", file=sys.stderr)
        return 2
    try:
        if arguments.bench == "guard":
            return run_guard(arguments, prog)
        return run_stages(arguments, prog)
    except (CornerError, MeasureError, RunError, KeyError) as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
