"""lclayout technology loading."""

from __future__ import annotations

import importlib.machinery
import types
from pathlib import Path

DEFAULT_TECH = Path(__file__).resolve().parent.parent / "tech" / "sg13g2_lclayout.py"
KIT = "ihp-sg13g2"

# keys that lclayout or the post-processing read without a default
REQUIRED_KEYS = (
    "kit", "db_unit", "output_map", "output_writers", "unit_cell_width", "unit_cell_height",
    "site_width", "power_rail_width", "power_layer", "pin_layer", "gate_length_nmos",
    "gate_length_pmos", "gate_extension", "transistor_offset_y", "routing_grid_pitch_x",
    "routing_grid_pitch_y", "grid_offset_x", "grid_offset_y", "grid_ys", "routing_layers",
    "wire_width", "wire_width_horizontal", "via_size", "minimum_width", "min_spacing",
    "minimum_enclosure", "minimum_notch", "min_area", "connectable_layers",
    "minimum_pin_width", "minimum_gate_width_nfet", "minimum_gate_width_pfet",
    "transistor_channel_width_sizing", "orientation_change_penalty", "weights_horizontal",
    "weights_vertical", "via_weights", "multi_via",
    "tie_activ_half_height", "tie_contact_pitch", "psd_side_extension", "psd_tie_half_height",
    "psd_pmos_bottom", "psd_pmos_top", "nwell_side_extension", "nwell_bottom", "nwell_top",
    "METAL1_SPACE", "METAL2_SPACE", "landing_metal1_pad", "landing_metal2_pad",
    "landing_metal2_reach", "via1_clearance",
)

REQUIRED_PAIRS = {
    "min_spacing": (("nwell", "pwell"),),
    "minimum_enclosure": (("nplus", "ndiff_contact"), ("pplus", "pdiff_contact")),
}


class TechError(RuntimeError):
    """A technology file that cannot be used."""


def load_tech(path: Path | str | None = None) -> types.ModuleType:
    """Load a technology file as a new module, so lclayout's in-place edits never carry over."""
    path = Path(path) if path is not None else DEFAULT_TECH
    if not path.is_file():
        raise TechError(f"technology file {path} does not exist")

    loader = importlib.machinery.SourceFileLoader(f"exlatch_tech_{path.stem}", str(path))
    module = types.ModuleType(loader.name)
    module.__file__ = str(path)
    try:
        loader.exec_module(module)
    except SyntaxError as error:
        raise TechError(f"technology file {path} is not valid Python: "
                        f"{error.msg} at line {error.lineno}") from None
    except Exception as error:
        raise TechError(f"technology file {path} failed to load: "
                        f"{type(error).__name__}: {error}") from None

    # check the keys lclayout reads
    missing = [key for key in REQUIRED_KEYS if not hasattr(module, key)]
    if missing:
        raise TechError(f"technology file {path} lacks {', '.join(missing)}")
    if module.kit != KIT:
        raise TechError(f"technology file {path} is for the kit {module.kit!r}, "
                        f"and exlatch builds for {KIT}")
    if not isinstance(module.power_layer, (list, tuple)):
        raise TechError(f"technology file {path}: power_layer must be a list of layers")
    for table, pairs in REQUIRED_PAIRS.items():
        for pair in pairs:
            if pair not in getattr(module, table):
                raise TechError(f"technology file {path}: {table} has no entry for {pair}")
    if (module.unit_cell_width // 2) % module.routing_grid_pitch_x:
        raise TechError(f"technology file {path}: routing_grid_pitch_x must be half of "
                        "unit_cell_width, so every gate and contact lies on the grid")
    return module
