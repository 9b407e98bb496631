"""Array core area per bit."""

from __future__ import annotations

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from exlatch.array import flow
from exlatch.array.plan import SITE
from exlatch.array.register_file import BITS, WORDS

ARRAYS = {"d2": "exlatch_array_d2", "d4": "exlatch_array_d4"}
KIT_ARRAY = "exlatch_array_kit"

ROW = re.compile(r"(?P<name>\S+)\s+(?P<site>\S+)\s+(?P<x>-?\d+)\s+(?P<y>-?\d+)\s+(?:N|S|E|W|FN|FS|FE|FW)\s+"
                 r"DO\s+(?P<sites>\d+)\s+BY\s+(?P<rows>\d+)\s+STEP\s+(?P<step>-?\d+)\s+-?\d+(?:\s+\+.*)?")
PLACEMENT = re.compile(r"\+\s*(?:PLACED|FIXED|COVER)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)")


class AreaError(RuntimeError):
    """A DEF or site that cannot be measured."""


@dataclass(frozen=True)
class Site:
    name: str
    width_um: float
    height_um: float


@dataclass(frozen=True)
class Row:
    name: str
    x: int
    y: int
    sites: int
    step: int

    @property
    def right(self) -> int:
        return self.x + self.sites * self.step


@dataclass(frozen=True)
class Floorplan:
    path: Path
    units: int
    rows: tuple[Row, ...]
    components: int
    pins: frozenset[str]

    @property
    def sites(self) -> int:
        return sum(row.sites for row in self.rows)

    def area_um2(self, site_height_um: float) -> float:
        """Sum of every row's width times the site height."""
        return sum(row.sites * row.step for row in self.rows) / self.units * site_height_um


def read_site(lef: Path, name: str = SITE) -> Site:
    if not lef.is_file():
        raise AreaError(f"{lef}: no site LEF")
    body = re.search(rf"^\s*SITE\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$",
                     lef.read_text(errors="replace"), re.M | re.S)
    if body is None:
        raise AreaError(f"{lef}: no SITE {name}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body[1], re.M)
    try:
        site = Site(name, float(size[1]), float(size[2]))
    except (TypeError, ValueError):
        raise AreaError(f"{lef}: SITE {name} has no readable SIZE") from None
    if site.width_um <= 0 or site.height_um <= 0:
        raise AreaError(f"{lef}: SITE {name} is {site.width_um} by {site.height_um} um")
    return site


def units_of(text: str, path: Path) -> int:
    found = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\S+)\s*;", text, re.M)
    if found is None:
        raise AreaError(f"{path}: no UNITS DISTANCE MICRONS")
    if not found[1].isdigit() or int(found[1]) < 1:
        raise AreaError(f"{path}: {found[1]!r} is not a number of DEF units a micron")
    return int(found[1])


def rows_of(text: str, path: Path) -> list[Row]:
    rows = []
    for line in re.findall(r"^\s*ROW\s+([^;\n]*;?)", text, re.M):
        found = ROW.fullmatch(line.rstrip(";").strip())
        if found is None or not line.endswith(";"):
            raise AreaError(f"{path}: cannot read the row 'ROW {line}'")
        if found["site"] != SITE:
            raise AreaError(f"{path}: row {found['name']} is of site {found['site']}, not {SITE}")
        if int(found["rows"]) != 1 or int(found["step"]) < 1:
            raise AreaError(f"{path}: row {found['name']} is not one horizontal row of sites")
        rows.append(Row(found["name"], int(found["x"]), int(found["y"]), int(found["sites"]), int(found["step"])))
    if not rows:
        raise AreaError(f"{path}: no ROW")
    return rows


def require_apart(rows: list[Row], height: int, path: Path) -> None:
    """Refuse rows that overlap, whose area would be counted twice."""
    for index, row in enumerate(rows):
        for other in rows[index + 1:]:
            if row.x < other.right and other.x < row.right and abs(row.y - other.y) < height:
                raise AreaError(f"{path}: rows {row.name} and {other.name} overlap")


def component_places(text: str, path: Path) -> list[tuple[str, int, int]]:
    section = re.search(r"^\s*COMPONENTS\s+(\S+)\s*;(.*?)^\s*END\s+COMPONENTS\b", text, re.M | re.S)
    if section is None:
        if re.search(r"^\s*COMPONENTS\b", text, re.M):
            raise AreaError(f"{path}: the COMPONENTS section has no END COMPONENTS")
        raise AreaError(f"{path}: no COMPONENTS section")
    statements = [statement.strip() for statement in section[2].split(";") if statement.strip()]
    if not section[1].isdigit() or int(section[1]) != len(statements):
        raise AreaError(f"{path}: COMPONENTS {section[1]} is followed by {len(statements)} components")
    if not statements:
        raise AreaError(f"{path}: no component is placed")

    places = []
    for statement in statements:
        words = statement.split()
        if words[0] != "-" or len(words) < 3:
            raise AreaError(f"{path}: cannot read the component '{' '.join(words)}'")
        placement = PLACEMENT.search(statement)
        if placement is None:
            raise AreaError(f"{path}: component {words[1]} is not placed")
        places.append((words[1], int(placement[1]), int(placement[2])))
    return places


def pins_of(text: str, path: Path) -> frozenset[str]:
    section = re.search(r"^\s*PINS\s+(\d+)\s*;(.*?)^\s*END\s+PINS\b", text, re.M | re.S)
    if section is None:
        raise AreaError(f"{path}: no PINS section")
    names = re.findall(r"^\s*-\s+(\S+)", section[2], re.M)
    if len(names) != int(section[1]):
        raise AreaError(f"{path}: PINS {section[1]} is followed by {len(names)} pins")
    return frozenset(names)


def extracted_circuit(netlist: Path, name: str) -> tuple[frozenset[str], int]:
    """Ports and transistor count of one subcircuit of an extracted netlist."""
    if not netlist.is_file():
        raise AreaError(f"{netlist}: no extracted netlist")
    body = re.search(rf"^\.subckt\s+{re.escape(name)}\b([^\n]*)\n(.*?)^\.ends\b", netlist.read_text(errors="replace"),
                     re.M | re.S | re.I)
    if body is None:
        raise AreaError(f"{netlist}: no subcircuit {name}")
    devices = len(re.findall(r"^[XM]\S*\s.*\bsg13_lv_[np]mos\b", body[2], re.M | re.I))
    if devices == 0:
        raise AreaError(f"{netlist}: subcircuit {name} has no transistor")
    return frozenset(body[1].split()), devices


def require_extracted(plan: Floorplan, name: str, netlist: Path) -> int:
    """Refuse a DEF whose pins are not the ports of the circuit that was extracted from the layout."""
    ports, devices = extracted_circuit(netlist, name)
    if ports != plan.pins:
        missing = sorted(plan.pins - ports) + sorted(ports - plan.pins)
        raise AreaError(f"{plan.path}: the pins differ from the ports of {name} in {netlist} "
                        f"({', '.join(missing[:4])})")
    return devices


def read_floorplan(path: Path, site_height_um: float) -> Floorplan:
    """The rows of a routed DEF, refused if any component lies off them."""
    if not path.is_file():
        raise AreaError(f"{path}: no DEF")
    text = path.read_text(errors="replace")
    if not re.search(r"^\s*END\s+DESIGN\b", text, re.M):
        raise AreaError(f"{path}: no END DESIGN, the DEF is cut short")
    units = units_of(text, path)
    rows = rows_of(text, path)
    require_apart(rows, round(site_height_um * units), path)

    # require each component's origin on a row, from its first site to its last
    places = component_places(text, path)
    for name, x, y in places:
        if not any(row.y == y and row.x <= x < row.right for row in rows):
            raise AreaError(f"{path}: component {name} at ({x / units} {y / units}) um lies off the rows")
    return Floorplan(path, units, tuple(rows), len(places), pins_of(text, path))


def core_area_um2(path: Path, site_height_um: float) -> float:
    return read_floorplan(path, site_height_um).area_um2(site_height_um)


def per_bit(area_um2: float, bits: int = WORDS * BITS) -> float:
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise AreaError(f"an array holds at least 1 bit, not {bits}")
    return area_um2 / bits


def figures(arrays: dict[str, Path], kit: Path, site_height_um: float,
            bits: int = WORDS * BITS, netlist: Path | None = None) -> dict[str, float]:
    """Ratios, areas per bit and core areas, by the names that the bench prints.

    With an extracted netlist, each DEF must have the ports of the subcircuit of its own name.
    """
    cores = {}
    for label, path in [*arrays.items(), ("kit", kit)]:
        plan = read_floorplan(path, site_height_um)
        cores[label] = plan.area_um2(site_height_um)
        print(f"read {path}: {len(plan.rows)} rows, {plan.sites} sites, {plan.components} components, "
              f"core {cores[label]:.3f} um2", flush=True)
        if netlist is not None:
            devices = require_extracted(plan, path.stem, netlist)
            print(f"{path.stem}: {len(plan.pins)} pins, those of the extracted subcircuit with "
                  f"{devices} transistors", flush=True)

    bit_areas = {label: per_bit(area, bits) for label, area in cores.items()}
    values = {f"ratio_{label}": bit_areas[label] / bit_areas["kit"] for label in arrays}
    values |= {f"per_bit_{label}_um2": area for label, area in bit_areas.items()}
    values |= {f"core_{label}_um2": area for label, area in cores.items()}
    return values


def default_site_lef() -> Path:
    return flow.Kit(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / flow.KIT).site_lef


def main(argv=None, prog="exlatch.array.area") -> int:
    parser = argparse.ArgumentParser(prog=prog, description=__doc__)
    parser.add_argument("--blocks", default="build/block", help="folder of NAME/NAME.def (default build/block)")
    for label, name in ARRAYS.items():
        parser.add_argument(f"--{label}", default=name, help=f"depth-{label[1:]} array (default {name})")
    parser.add_argument("--kit", default=KIT_ARRAY, help=f"array of kit cells (default {KIT_ARRAY})")
    parser.add_argument("--bits", type=int, default=WORDS * BITS,
                        help=f"bits of each array, words times bits (default {WORDS * BITS})")
    parser.add_argument("--site-lef", help=f"LEF of {SITE} (default the kit's cell LEF under $PDK_ROOT)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist of the arrays, whose ports each DEF must have "
                             "(default $SIGNOFF_NETLIST)")
    arguments = parser.parse_args(argv)

    # read every DEF before printing a figure
    blocks = Path(arguments.blocks)
    arrays = {label: blocks / getattr(arguments, label) / f"{getattr(arguments, label)}.def" for label in ARRAYS}
    kit = blocks / arguments.kit / f"{arguments.kit}.def"
    try:
        site = read_site(Path(arguments.site_lef) if arguments.site_lef else default_site_lef())
        print(f"{site.name} is {site.width_um} by {site.height_um} um", flush=True)
        netlist = Path(arguments.netlist) if arguments.netlist else None
        if netlist is None:
            print("the DEFs are not compared with an extracted netlist: no --netlist and no $SIGNOFF_NETLIST",
                  flush=True)
        values = figures(arrays, kit, site.height_um, arguments.bits, netlist)
    except AreaError as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.4f}" if name.startswith("ratio") else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(prog="python -m exlatch.array.area"))
