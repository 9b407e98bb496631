"""Block place and route command."""

from __future__ import annotations

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from exlatch.array import flow, register_file, sampler
from exlatch.array.plan import PlanError


def main(argv=None, prog="exlatch.array") -> int:
    parser = argparse.ArgumentParser(prog=prog, description=__doc__)
    parser.add_argument("block", nargs="?", default="sampler", choices=("sampler", "array"),
                        help="block to build (default sampler)")
    parser.add_argument("--depth", type=int, default=2, help="bit depth of an array, 2 or 4")
    parser.add_argument("--kit", action="store_true",
                        help="build the array of kit cells that the area ratio is taken against")
    parser.add_argument("--words", type=int, default=register_file.WORDS, help="words of an array")
    parser.add_argument("--bits", type=int, default=register_file.BITS, help="bits of a word")
    parser.add_argument("--config", default="signoff/exlatch.toml", help="signoff configuration")
    parser.add_argument("--out", default="build/block", help="folder for the block's files")
    parser.add_argument("--threads", type=int, default=os.cpu_count() or 1,
                        help="OpenROAD threads")
    parser.add_argument("--plan-only", action="store_true",
                        help="write the netlist and script, run no tool")
    arguments = parser.parse_args(argv)

    # plan the block before any tool runs
    start = time.monotonic()
    try:
        cells = sampler.row_cells(Path(arguments.config), Path.cwd())
        if arguments.block == "array":
            cells += register_file.kit_cells()
            depth = register_file.KIT if arguments.kit else arguments.depth
            block = register_file.register_file(cells, depth, arguments.words, arguments.bits)
        else:
            block = sampler.sampler(cells)
        kit = flow.Kit.from_environment()
        folder = Path(arguments.out) / block.name
        files = flow.write_inputs(block, cells, kit, folder, arguments.threads)
        if arguments.block == "array":
            flow.write_schematic(block, cells, files)
    except PlanError as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 2
    print(f"{block.name}: {len(block.instances)} instances in {len(block.rows)} rows, "
          f"{len(block.ports)} ports; wrote {files.netlist} and {files.script}", flush=True)
    if arguments.plan_only:
        return 0

    # place and route
    if shutil.which("openroad") is None:
        print(f"{prog}: openroad is not on PATH", file=sys.stderr)
        return 1
    log = folder / f"{block.name}.openroad.log"
    with log.open("w") as output:
        run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", files.script.name],
                             cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    if run.returncode != 0 or not files.odb.is_file() or not files.definition.is_file():
        print(f"{prog}: OpenROAD stopped with status {run.returncode}; see {log}",
              file=sys.stderr)
        return 1

    # stream the GDS
    try:
        summary = flow.router_summary(log)
        print(f"{block.name}: placed and routed into {files.odb} ({summary})", flush=True)
        flow.stream_block(block, cells, kit, files)
    except PlanError as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1
    print(f"{block.name}: wrote {files.gds} in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
