"""exlatch command."""

from __future__ import annotations

import importlib
import sys

# step, module that does the work, what it builds
STEPS = {
    "netlists": ("exlatch.netlists", "transistor schematics of every cell (build/spice)"),
    "layout": ("exlatch.layout.__main__", "cell layouts (build/gds)"),
    "lef": ("exlatch.abstract", "LEF abstracts of the layouts (build/lef)"),
    "characterise": ("exlatch.characterise.__main__", "Liberty of every cell at each corner (build/lib)"),
    "verilog": ("exlatch.verilog", "Verilog models with delays from the typical Liberty (build/verilog)"),
    "area": ("exlatch.area", "cell areas inside the boundary against the specification"),
    "study": ("exlatch.study.__main__", "guard delay of a bit, and the stage-sum check of the guard-delay bench"),
    "block": ("exlatch.array.__main__", "sampler block or a register file, placed and routed (build/block)"),
}

USAGE = "usage: exlatch STEP [options]"


def help_text() -> str:
    width = max(len(step) for step in STEPS)
    lines = [USAGE, "", "Builds the exlatch cells and their views, one step at a time.", "", "steps:"]
    lines += [f"  {step:<{width}}  {about}" for step, (_, about) in STEPS.items()]
    lines += ["", "exlatch STEP --help gives the options of a step."]
    return "\n".join(lines)


def main(argv=None) -> int:
    arguments = sys.argv[1:] if argv is None else list(argv)
    if not arguments:
        print(USAGE, file=sys.stderr)
        print(f"exlatch: name a step: {', '.join(STEPS)}", file=sys.stderr)
        return 2
    step, rest = arguments[0], arguments[1:]
    if step in ("-h", "--help"):
        print(help_text())
        return 0

    # refuse an unknown step before any module is loaded
    if step not in STEPS:
        print(f"exlatch: unknown step {step!r}; steps are {', '.join(STEPS)}", file=sys.stderr)
        return 2

    module = importlib.import_module(STEPS[step][0])
    return module.main(rest, prog=f"exlatch {step}")


if __name__ == "__main__":
    sys.exit(main())
