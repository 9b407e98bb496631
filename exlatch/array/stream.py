"""Routed DEF to GDS with the cells' own layouts."""

from __future__ import annotations

from pathlib import Path

import klayout.db as db

from exlatch.array.plan import PlanError


def stream(definition: Path, top: str, lefs: list[Path], layouts: dict[str, Path],
           layer_map: Path, out: Path) -> Path:
    """Read the DEF over the LEFs, take every cell from its GDS and write one GDS."""
    lefs = list(dict.fromkeys(lefs))
    for path in [definition, layer_map, *lefs, *layouts.values()]:
        if not path.is_file():
            raise PlanError(f"{top}: no file {path}")

    # load each layout file once, and find every cell in its own file
    loaded: dict[Path, db.Layout] = {}
    for path in layouts.values():
        if path not in loaded:
            loaded[path] = db.Layout()
            loaded[path].read(str(path))
    for name, path in layouts.items():
        if not loaded[path].has_cell(name):
            raise PlanError(f"{top}: {path} holds no cell {name}")
    sources = list(loaded.values())

    # the DEF reader puts each macro's layout in place of its LEF geometry
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(layer_map)
    config.lef_files = [str(path) for path in lefs]
    config.read_lef_with_def = False
    config.macro_resolution_mode = 0
    config.macro_layouts = sources
    config.produce_cell_outlines = False
    layout = db.Layout()
    layout.read(str(definition), options)

    if not layout.has_cell(top):
        raise PlanError(f"{top}: {definition} gives no cell {top}")
    called = {layout.cell(index).name for index in layout.cell(top).called_cells()}
    for name, path in layouts.items():
        if name not in called:
            continue
        if not equal_cells(layout.cell(name), loaded[path].cell(name)):
            raise PlanError(f"{top}: {name} in the streamed block is not the layout of {layouts[name]}")

    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out


def equal_cells(streamed: db.Cell, drawn: db.Cell) -> bool:
    """Same shapes on every drawn layer."""
    first, second = streamed.layout(), drawn.layout()
    layers = {(info.layer, info.datatype) for info in second.layer_infos()}
    layers |= {(info.layer, info.datatype) for info in first.layer_infos()
               if not streamed.bbox_per_layer(first.layer(info)).empty()}
    for number, datatype in layers:
        here = db.Region(streamed.begin_shapes_rec(first.layer(number, datatype)))
        there = db.Region(drawn.begin_shapes_rec(second.layer(number, datatype)))
        if not (here ^ there).is_empty():
            return False
    return True
