"""Study bench command."""

from __future__ import annotations

import argparse
import os
import sys
import time
from pathlib import Path

from exlatch.characterise.corners import CornerError, read_corners
from exlatch.characterise.measure import MeasureError
from exlatch.characterise.ngspice import RunError
from exlatch.study import guard, qcrit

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


def run_qcrit(arguments, prog: str) -> int:
    start = time.monotonic()
    # signoff gives one netlist that holds the bit and the kit latch
    if "SIGNOFF_NETLIST" in os.environ:
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        runs = [(None, guard.Simulator.from_signoff(os.environ), netlist, netlist, Path(os.environ["SIGNOFF_DIR"]))]
    else:
        runs = [(corner, guard.Simulator.from_corner(corner), Path(arguments.extracted) / f"{arguments.cell}.spice",
                 Path(arguments.extracted) / f"{qcrit.KIT_LATCH}.spice",
                 Path(arguments.work) / "qcrit" / corner.name / arguments.cell) for corner in corners(arguments)]
    for corner, simulator, bit_netlist, kit_netlist, folder in runs:
        figures = qcrit.run_bench(qcrit.bit_target(arguments.cell, bit_netlist), qcrit.kit_target(kit_netlist),
                                  simulator, folder)
        prefix = f"{corner.name} {arguments.cell} " if corner else ""
        print("\n".join(f"{prefix}{name} = {value:.4g}" for name, value in figures.items() if name != "runs"))
        print(f"{prefix}{figures['runs']:.0f} strike runs in {time.monotonic() - start:.0f} s", flush=True)
    return 0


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
    parser.add_argument("bench", choices=("guard", "stages", "qcrit"),
                        help="guard delay or critical charge of one bit, or the stage-sum check")
    parser.add_argument("--cell", help="bit to measure (guard)")
    parser.add_argument("--corner", action="append", help="corner name (repeatable); default every corner")
    parser.add_argument("--limits", default="signoff/exlatch.limits.toml", help="specification with the corners")
    parser.add_argument("--extracted", default="build/extracted", help="folder of signoff extract's netlists")
    parser.add_argument("--work", default="build/study", help="folder for the runs")
    arguments = parser.parse_args(argv)
    if arguments.bench in ("guard", "qcrit") and arguments.cell not in BITS:
        print(f"{prog}: {arguments.bench} needs --cell, one of {', '.join(BITS)}", file=sys.stderr)
        return 2
    try:
        if arguments.bench == "guard":
            return run_guard(arguments, prog)
        if arguments.bench == "qcrit":
            return run_qcrit(arguments, prog)
        return run_stages(arguments, prog)
    except (CornerError, MeasureError, RunError, qcrit.QcritError, KeyError) as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
