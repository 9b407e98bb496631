"""Picture of a block from its GDS."""

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from klayout import lay

from exlatch.array.flow import KIT


def picture(gds: Path, out: Path, width: int, height: int) -> Path:
    """Draw every level of the GDS with the kit's layer colours into a PNG."""
    if not gds.is_file():
        raise FileNotFoundError(f"no GDS at {gds}")
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech/klayout/tech/sg13g2.lyp"
    if not properties.is_file():
        raise FileNotFoundError(f"no layer properties at {properties}")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), width, height)
    return out


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="exlatch.array.picture", description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--height", type=int, default=560)
    arguments = parser.parse_args(argv)
    try:
        path = picture(arguments.gds, arguments.out, arguments.width, arguments.height)
    except FileNotFoundError as error:
        print(f"exlatch.array.picture: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
