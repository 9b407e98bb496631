"""Block inputs for OpenROAD and the GDS stream."""

from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

from exlatch.array import netlist, stream
from exlatch.array.plan import ROW_HEIGHT_NM, SITE_WIDTH_NM, Block, PlanError
from exlatch.array.sampler import LibraryCell

KIT = "ihp-sg13g2"
PLACE_ROUTE = Path(__file__).with_name("place_route.tcl")

# die margin around the core, on the site and row grid
MARGIN_X_NM = 10 * SITE_WIDTH_NM
MARGIN_Y_NM = 2 * ROW_HEIGHT_NM
STRAP_PITCH_UM = 14.4


@dataclass(frozen=True)
class Kit:
    root: Path

    @classmethod
    def from_environment(cls) -> "Kit":
        kit = cls(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT)
        for path in (kit.tech_lef, kit.site_lef, kit.layer_map):
            if not path.is_file():
                raise PlanError(f"the kit has no {path}; set PDK_ROOT to the folder that holds {KIT}")
        return kit

    @property
    def tech_lef(self) -> Path:
        return self.root / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"

    @property
    def site_lef(self) -> Path:
        return self.root / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

    @property
    def layer_map(self) -> Path:
        return self.root / "libs.tech/klayout/tech/sg13g2.map"


@dataclass(frozen=True)
class Files:
    netlist: Path
    script: Path
    odb: Path
    definition: Path
    gds: Path
    lef: Path
    spice: Path


def um(value_nm: int) -> str:
    return f"{value_nm / 1000:.3f}".rstrip("0").rstrip(".")


def script(block: Block, cells: list[LibraryCell], kit: Kit, netlist_path: Path, threads: int) -> str:
    """The block's OpenROAD script: its files, floorplan and placements."""
    width = block.width_sites * SITE_WIDTH_NM
    height = len(block.rows) * ROW_HEIGHT_NM
    core = (MARGIN_X_NM, MARGIN_Y_NM, MARGIN_X_NM + width, MARGIN_Y_NM + height)
    die = (0, 0, width + 2 * MARGIN_X_NM, height + 2 * MARGIN_Y_NM)
    used = block.masters()
    # the kit's cell LEF is read once, as the site LEF
    paths = dict.fromkeys(cell.lef.resolve() for cell in cells if cell.name in used)
    lefs = " ".join(str(path) for path in paths if path != kit.site_lef.resolve())

    lines = [
        f"# {block.name} floorplan, written by exlatch.array",
        f"set design {block.name}",
        f"set tech_lef {kit.tech_lef}",
        f"set site_lef {kit.site_lef}",
        f"set cell_lefs {{{lefs}}}",
        f"set netlist {netlist_path.name}",
        f"set die {{{' '.join(um(value) for value in die)}}}",
        f"set core {{{' '.join(um(value) for value in core)}}}",
        f"set strap_pitch {STRAP_PITCH_UM}",
        f"set threads {max(1, threads)}",
        "set out_dir .",
        "",
        "# instance, lower-left corner in um, orientation",
        "set placements {",
    ]
    for placement in block.placements():
        x = um(MARGIN_X_NM + placement.x_nm)
        y = um(MARGIN_Y_NM + placement.y_nm)
        lines.append(f"    {{{placement.instance.name} {x} {y} {placement.orientation}}}")
    lines += ["}", "", f"source {PLACE_ROUTE.resolve()}"]
    return "\n".join(lines) + "\n"


def write_inputs(block: Block, cells: list[LibraryCell], kit: Kit, folder: Path, threads: int) -> Files:
    folder.mkdir(parents=True, exist_ok=True)
    files = Files(*(folder / f"{block.name}.{suffix}" for suffix in ("v", "tcl", "odb", "def", "gds", "lef", "spice")))
    for stale in (files.odb, files.definition, files.gds, files.lef, files.spice):
        stale.unlink(missing_ok=True)
    files.netlist.write_text(netlist.verilog(block))
    files.script.write_text(script(block, cells, kit, files.netlist, threads))
    return files


def write_schematic(block: Block, cells: list[LibraryCell], files: Files) -> Path:
    """The block's SPICE netlist, in the pin order of each cell's own subcircuit."""
    used = block.masters()
    pins = {}
    for cell in cells:
        if cell.name in used:
            if cell.schematic is None:
                raise PlanError(f"{block.name}: no schematic is given for {cell.name}")
            pins[cell.name] = netlist.subcircuit_pins(cell.schematic, cell.name)
    files.spice.write_text(netlist.spice(block, pins))
    return files.spice


def router_summary(log: Path) -> str:
    found = re.findall(r"detailed_route: (\d+) violations left", log.read_text(errors="replace"))
    if not found:
        raise PlanError(f"{log} does not say how many routing violations were left")
    return f"{found[-1]} routing violations left"


def stream_block(block: Block, cells: list[LibraryCell], kit: Kit, files: Files) -> Path:
    used = block.masters()
    chosen = [cell for cell in cells if cell.name in used]
    return stream.stream(files.definition, block.name, [kit.tech_lef, *[cell.lef for cell in chosen]],
                         {cell.name: cell.gds for cell in chosen}, kit.layer_map, files.gds)
