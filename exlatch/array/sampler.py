"""Sampler block of every row cell."""

from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from exlatch.array.plan import Block, Instance, Macro, PlanError, Port, read_macro

NAME = "exlatch_sampler"
WORD_BITS = 8
WORD_LINES = ("W", "W_N")
BIT_PINS = ("D", "W", "W_N")

DIRECTIONS = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}


@dataclass(frozen=True)
class LibraryCell:
    name: str
    lef: Path
    gds: Path
    schematic: Path | None = None


def expand(pattern: str, cell: str, root: Path) -> Path:
    return root / pattern.replace("{cell}", cell)


def row_cells(config: Path, root: Path | None = None) -> list[LibraryCell]:
    """The row cells that the signoff configuration names, with their LEF and GDS."""
    root = config.parent.parent if root is None else root
    try:
        data = tomllib.loads(config.read_text())
    except FileNotFoundError:
        raise PlanError(f"no signoff configuration at {config}") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlanError(f"cannot read {config}: {error}") from None

    library = data.get("library", {})
    entries = {entry.get("name"): entry for entry in data.get("cell", [])}
    names = list(library.get("cells", []))
    names += [name for name in entries if name not in names]
    if not names:
        raise PlanError(f"{config} names no cell")

    cells = []
    for name in names:
        entry = entries.get(name, {})
        if not entry.get("row", library.get("row", True)):
            continue
        lefs = entry.get("lef", library.get("lef"))
        layout = entry.get("layout", library.get("layout"))
        if not lefs or not layout:
            raise PlanError(f"{config} gives {name} no lef or no layout")
        lefs = [lefs] if isinstance(lefs, str) else lefs
        schematic = entry.get("schematic", library.get("schematic"))
        cells.append(LibraryCell(name, expand(lefs[0], name, root), expand(layout, name, root),
                                 expand(schematic, name, root) if schematic else None))
    if not cells:
        raise PlanError(f"{config} names no row cell")
    return cells


def short_name(macro: Macro) -> str:
    """The cell name without the library prefix and the single-drive suffix; a fill keeps its width."""
    return re.sub(r"_1$", "", macro.name.removeprefix("exl_"))


def is_bit(macro: Macro) -> bool:
    names = {pin.name for pin in macro.signal_pins}
    return all(pin in names for pin in BIT_PINS)


def word_row(macro: Macro, bits: int) -> tuple[list[Instance], list[Port]]:
    """One word of bits sharing their word lines, each with its own data and output."""
    short = short_name(macro)
    instances, ports = [], {}
    for index in range(bits):
        nets = {}
        for pin in macro.signal_pins:
            net = f"{short}_{pin.name}" if pin.name in WORD_LINES else f"{short}_{pin.name}{index}"
            nets[pin.name] = net
            ports.setdefault(net, Port(net, DIRECTIONS[pin.direction]))
        instances.append(Instance(f"{short}_bit{index}", macro, nets))
    return instances, list(ports.values())


def single(macro: Macro, index: int) -> tuple[Instance, list[Port]]:
    """One instance with every signal pin on a port of its own."""
    name = f"{short_name(macro)}_{index}"
    nets = {pin.name: f"{name}_{pin.name}" for pin in macro.signal_pins}
    ports = [Port(nets[pin.name], DIRECTIONS[pin.direction]) for pin in macro.signal_pins]
    return Instance(name, macro, nets), ports


def sampler(cells: list[LibraryCell], bits: int = WORD_BITS) -> Block:
    """A word row for each bit cell and shared rows for every other row cell."""
    macros = [read_macro(cell.lef, cell.name) for cell in cells]
    block = Block(NAME)

    # word rows first, one per bit cell
    for macro in macros:
        if is_bit(macro):
            instances, ports = word_row(macro, bits)
            block.rows.append(instances)
            block.ports += ports

    # other cells in rows no wider than the widest word
    limit = block.width_sites
    row, used = [], 0
    for macro in macros:
        if is_bit(macro):
            continue
        if row and limit and used + macro.sites > limit:
            block.rows.append(row)
            row, used = [], 0
        instance, ports = single(macro, 0)
        row.append(instance)
        used += macro.sites
        block.ports += ports
    if row:
        block.rows.append(row)

    block.check()
    require_every_cell(block, [cell.name for cell in cells])
    return block


def require_every_cell(block: Block, names: list[str]) -> None:
    missing = [name for name in names if name not in block.masters()]
    if missing:
        raise PlanError(f"{block.name}: the netlist has no instance of {', '.join(missing)}")
