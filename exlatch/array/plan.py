"""Block floorplans on the core site grid."""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

SITE = "CoreSite"
SITE_WIDTH_NM = 480
ROW_HEIGHT_NM = 3780
SUPPLIES = ("VDD", "VSS")


class PlanError(ValueError):
    """A block that cannot be planned from the cells given."""


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    use: str


@dataclass(frozen=True)
class Macro:
    name: str
    width_nm: int
    height_nm: int
    pins: tuple[Pin, ...]

    @property
    def sites(self) -> int:
        """Sites taken in a row, rounded up to whole sites."""
        return -(-self.width_nm // SITE_WIDTH_NM)

    @property
    def signal_pins(self) -> list[Pin]:
        return [pin for pin in self.pins if pin.use not in ("POWER", "GROUND")]


def nanometres(text: str, path: Path) -> int:
    try:
        return round(float(text) * 1000)
    except ValueError:
        raise PlanError(f"{path}: {text!r} is not a length") from None


def read_macro(path: Path, name: str) -> Macro:
    """The size and pins of one MACRO from a cell's LEF."""
    if not path.is_file():
        raise PlanError(f"{name}: no LEF at {path}")
    text = path.read_text(errors="replace")
    body = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$",
                     text, re.M | re.S)
    if body is None:
        raise PlanError(f"{path}: no MACRO {name}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body[1], re.M)
    if size is None:
        raise PlanError(f"{path}: MACRO {name} has no SIZE")

    pins = []
    for pin_name, pin_body in re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body[1], re.M | re.S):
        direction = re.search(r"DIRECTION\s+(\w+)", pin_body)
        use = re.search(r"USE\s+(\w+)", pin_body)
        if direction is None:
            raise PlanError(f"{path}: pin {pin_name} of {name} has no DIRECTION")
        pins.append(Pin(pin_name, direction[1].upper(), use[1].upper() if use else "SIGNAL"))
    if not pins:
        raise PlanError(f"{path}: MACRO {name} has no pin")

    macro = Macro(name, nanometres(size[1], path), nanometres(size[2], path), tuple(pins))
    if macro.height_nm != ROW_HEIGHT_NM:
        raise PlanError(f"{path}: {name} is {macro.height_nm / 1000} um high, "
                        f"not one {ROW_HEIGHT_NM / 1000} um row")
    missing = [supply for supply in SUPPLIES if supply not in {pin.name for pin in pins}]
    if missing:
        raise PlanError(f"{path}: {name} has no {' or '.join(missing)} pin")
    return macro


@dataclass
class Instance:
    name: str
    macro: Macro
    nets: dict[str, str]
    mirrored: bool = False


ORIENTATIONS = {(False, False): "R0", (True, False): "MX", (False, True): "MY", (True, True): "R180"}


@dataclass(frozen=True)
class Placement:
    instance: Instance
    row: int
    site: int

    @property
    def flipped(self) -> bool:
        """Odd rows are mirrored about x so that neighbouring rows share a rail."""
        return self.row % 2 == 1

    @property
    def orientation(self) -> str:
        """Odd rows mirrored about x, and a mirrored instance also about y."""
        return ORIENTATIONS[(self.flipped, self.instance.mirrored)]

    @property
    def x_nm(self) -> int:
        return self.site * SITE_WIDTH_NM

    @property
    def y_nm(self) -> int:
        return self.row * ROW_HEIGHT_NM


@dataclass
class Port:
    name: str
    direction: str
    width: int = 0

    @property
    def nets(self) -> list[str]:
        """The port's bit nets, name[0] upwards for a bus, the name alone for a scalar."""
        if self.width < 1:
            return [self.name]
        return [f"{self.name}[{index}]" for index in range(self.width)]


@dataclass
class Block:
    name: str
    rows: list[list[Instance]] = field(default_factory=list)
    ports: list[Port] = field(default_factory=list)

    def placements(self) -> list[Placement]:
        """Each instance on the site grid, cells abutting from the left of each row."""
        placed = []
        for row, instances in enumerate(self.rows):
            site = 0
            for instance in instances:
                placed.append(Placement(instance, row, site))
                site += instance.macro.sites
        return placed

    @property
    def width_sites(self) -> int:
        return max(self.row_sites(), default=0)

    def row_sites(self) -> list[int]:
        return [sum(instance.macro.sites for instance in row) for row in self.rows]

    @property
    def instances(self) -> list[Instance]:
        return [instance for row in self.rows for instance in row]

    def masters(self) -> set[str]:
        return {instance.macro.name for instance in self.instances}

    def check(self) -> None:
        """Refuse a block with an unnamed net, an unknown pin or a port that nothing reaches."""
        names = set()
        for instance in self.instances:
            if instance.name in names:
                raise PlanError(f"{self.name}: two instances are named {instance.name}")
            names.add(instance.name)
            known = {pin.name for pin in instance.macro.signal_pins}
            for pin, net in instance.nets.items():
                if pin not in known:
                    raise PlanError(f"{self.name}: {instance.macro.name} has no signal pin {pin}")
                if not net:
                    raise PlanError(f"{self.name}: pin {pin} of {instance.name} has no net")
        reached = {net for instance in self.instances for net in instance.nets.values()}
        for port in self.ports:
            for net in port.nets:
                if net not in reached:
                    raise PlanError(f"{self.name}: the port {net} reaches no pin")
