"""Corners and the ngspice header for each."""

from __future__ import annotations

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
MODEL_SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}


class CornerError(ValueError):
    """A corner that cannot be simulated."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def section(self) -> str:
        try:
            return MODEL_SECTIONS[self.process]
        except KeyError:
            raise CornerError(f"corner {self.name}: no model section for process {self.process!r}") from None


def read_corners(limits: Path) -> list[Corner]:
    """The [[corner]] entries of the specification's limits file."""
    if not limits.is_file():
        raise CornerError(f"no limits file {limits}")
    try:
        data = tomllib.loads(limits.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{limits}: {error}") from None
    corners = []
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{limits}: corner {entry.get('name', '?')} lacks {error}") from None
        corner.section
        corners.append(corner)
    if not corners:
        raise CornerError(f"{limits} has no [[corner]]")
    return corners


def corner_named(limits: Path, name: str) -> Corner:
    """The corner of that name in the specification's limits."""
    for corner in read_corners(limits):
        if corner.name == name:
            return corner
    raise CornerError(f"{limits} has no corner {name}")


def kit_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT
    if not root.is_dir():
        raise CornerError(f"no {KIT} under PDK_ROOT ({root.parent})")
    return root


def model_lines(corner: Corner, root: Path) -> list[str]:
    """Device models and temperature of a corner."""
    models = root / "libs.tech/ngspice/models/cornerMOSlv.lib"
    if not models.is_file():
        raise CornerError(f"no {models}")
    return [f".lib {models} {corner.section}", f".temp {corner.temp:g}"]


def osdi_lines(root: Path) -> list[str]:
    """Control lines that load the kit's compiled models before the netlist is read."""
    folder = root / "libs.tech/ngspice/osdi"
    models = sorted(folder.glob("*.osdi"))
    if not models:
        raise CornerError(f"no compiled models in {folder}")
    return [f"pre_osdi {model}" for model in models]
