"""lclayout driver."""

from __future__ import annotations

import argparse
import json
import logging
import os
import platform
import shutil
import subprocess
import sys
import time
import traceback
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from exlatch.netlists import Cell
from exlatch.layout import finish, placement
from exlatch.layout.landing import Geometry, LandingError, LandingRouter, RouteLimitError
from exlatch.layout.tech import TechError, load_tech

PROJECT_ROOT = Path(__file__).resolve().parent.parent.parent

# A count, not a time, bounds each search, so a rebuild repeats the same work.
PLACEMENT_CANDIDATES = 1


class LayoutError(RuntimeError):
    """lclayout did not give a usable cell."""


@dataclass
class LayoutResult:
    cell: str
    gds: Path
    width_um: float
    height_um: float
    columns: int
    seconds: float
    path: str = "lclayout"
    iterations: list = field(default_factory=list)
    moved: list = field(default_factory=list)
    reason: str = ""
    limit: int = 0

    @property
    def area_um2(self) -> float:
        return self.width_um * self.height_um


class _ErrorLog(logging.Handler):
    """Collect lclayout's error records, since it logs some failures and goes on."""

    def __init__(self):
        super().__init__(logging.ERROR)
        self.messages: list[str] = []

    def emit(self, record):
        self.messages.append(record.getMessage())


def neutral_spice(cell: Cell) -> str:
    """The schematic with MOS cards named NMOS and PMOS, since lclayout sorts by the first letter."""
    lines = [f"* {cell.name} for lclayout", f".subckt {cell.name} {' '.join(cell.ports)}"]
    for device in cell.devices:
        model = "NMOS" if device.kind == "n" else "PMOS"
        lines.append(f"M{device.name} {device.drain} {device.gate} {device.source} {device.bulk} "
                     f"{model} W={device.width_um:.3f}u L={device.length_um:.3f}u")
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"


def _step_cuts(layouts: dict, tech) -> dict:
    """Activ to cut where a wider device shares diffusion with a narrower neighbour.

    lclayout draws each active 410 nm to either side of its gate, so a wider
    device reaches 45 nm past the gate of its narrower neighbour, whose poly
    runs on past its own diffusion. Over that height the wider active is cut
    back to keep Gat.d (0.07 um).
    """
    gate_space = 70
    cuts = {}
    by_row = {}
    for layout in layouts.values():
        by_row.setdefault(layout.location[1], {})[layout.location[0]] = layout
    for row, columns in by_row.items():
        for x, layout in columns.items():
            for side in (-1, 1):
                neighbour = columns.get(x + side)
                if neighbour is None:
                    continue
                mine, theirs = layout._active_box, neighbour._active_box
                if mine.height() <= theirs.height():
                    continue
                gate_edge = theirs.center().x - side * (tech.gate_length // 2)
                inner = gate_edge - side * gate_space
                x_from, x_to = sorted((inner, mine.left if side < 0 else mine.right))
                if row % 2 == 0:
                    y_from, y_to = theirs.top, mine.top
                else:
                    y_from, y_to = mine.bottom, theirs.bottom
                cuts.setdefault(_location(layout), []).append(
                    db.Box(x_from, y_from, x_to, y_to))
    return cuts


def _location(layout) -> tuple:
    return tuple(layout.location)


def _layouter_class():
    from lclayout.layout.transistor import DefaultTransistorLayout
    from lclayout.layout.layers import l_poly
    from lclayout.standalone import LcLayout

    class CutTransistorLayout(DefaultTransistorLayout):
        """lclayout's transistor with parts of its diffusion cut away."""

        cuts: list = []

        def draw(self, shapes):
            cut = db.Region()
            for box in self.cuts:
                cut.insert(box)
            shapes[self.l_well].insert(self._well_box)
            for box, net in ((self._active_box, None),
                             (self._source_box, self.abstract_transistor.source_net),
                             (self._drain_box, self.abstract_transistor.drain_net)):
                for polygon in (db.Region(box) - cut).each():
                    shape = shapes[self.l_diffusion].insert(polygon)
                    if net is not None:
                        shape.set_property("net", net)
            shapes[l_poly].insert(self._gate_path).set_property(
                "net", self.abstract_transistor.gate_net)

    class RowLayouter(LcLayout):
        """lclayout without its own well taps; the ties go under the rails afterwards."""

        def _04_draw_transistors(self):
            locations = self._abstract_cell.get_transistor_locations()
            self._transistor_layouts = {
                transistor: CutTransistorLayout(transistor, (x, y), self.tech)
                for transistor, (x, y) in sorted(locations, key=lambda item: item[1])}
            cuts = _step_cuts(self._transistor_layouts, self.tech)
            for layout in self._transistor_layouts.values():
                layout.cuts = cuts.get(_location(layout), [])
                layout.draw(self.shapes)

        def _08_2_insert_well_taps(self, vdd_net, gnd_net):
            logging.getLogger(__name__).info("well taps are drawn by the post-processing")

        def _08_03_connect_well_taps(self, gnd_net, vdd_net):
            pass

    return RowLayouter


def _is_pin_node(node) -> bool:
    """lclayout's virtual pin node, bare or wrapped by its HV router."""
    if not isinstance(node, tuple) or not node:
        return False
    if node[0] == "virtual_pin":
        return True
    return len(node) == 2 and isinstance(node[1], tuple) and node[1][:1] == ("virtual_pin",)


def _has_wormhole(tree) -> bool:
    """A route that joins two pieces of its net only through the virtual pin."""
    return any(_is_pin_node(node) and tree.degree(node) > 1 for node in tree.nodes)


class _KeepLastRoute:
    """Signal router that keeps a net's last whole route where a new one is worse.

    After negotiation lclayout reroutes each net alone around the others. That
    reroute can fail with an assertion, or join the pieces of a pin net through
    the virtual pin node, which leaves the net open. In both cases the last
    negotiated route is kept.
    """

    def __init__(self, router):
        self.router = router
        self.last: dict[int, object] = {}

    def route(self, graph, terminals, node_cost_fn, edge_cost_fn):
        key = id(terminals)
        try:
            tree = self.router.route(graph, terminals, node_cost_fn, edge_cost_fn)
        except AssertionError:
            if key not in self.last:
                raise
            logging.getLogger(__name__).info("kept the negotiated route of one net")
            return self.last[key]
        if _has_wormhole(tree) and key in self.last and not _has_wormhole(self.last[key]):
            logging.getLogger(__name__).info("kept a route that does not pass the pin node")
            return self.last[key]
        self.last[key] = tree
        return tree


class _IterationLog(logging.Handler):
    """Collect the iteration count of each finished routing from lclayout's log."""

    def __init__(self):
        super().__init__(logging.INFO)
        self.counts: list[int] = []

    def emit(self, record):
        if record.msg == "Global routing done in %d iterations":
            self.counts.append(int(record.args[0]))


def _lclayout_lvs(layout: db.Layout, top: db.Cell, netlist_path: Path, cell_name: str) -> bool:
    from lclayout.lvs import lvs

    reference = lvs.read_netlist_mos4_to_mos3(str(netlist_path))
    circuit = reference.circuit_by_name(cell_name)
    if circuit is None:
        raise LayoutError(f"{cell_name} is missing from {netlist_path}")
    for other in [c for c in reference.each_circuit() if c != circuit]:
        reference.remove(other)
    extracted = lvs.extract_netlist(layout, top)
    return lvs.compare_netlist(extracted, reference)


def _guard_area_fixing():
    """Replace lclayout's minimum-area cleaner with a log of the small shapes.

    Its SMT cleaner reports UNSAT on SG13G2's area values, and it also counts the
    router's zero-area net labels as violations. The post-processing lengthens
    small Metal1 and Metal2 shapes instead and fails where it cannot.
    """
    from lclayout import standalone

    if getattr(standalone.fix_min_area, "guarded", False):
        return

    def guarded(tech, shapes, debug=False):
        for layer, layer_shapes in shapes.items():
            least = tech.min_area.get(layer, 0)
            for shape in layer_shapes.each():
                if not shape.is_text() and shape.area() < least:
                    logging.getLogger(__name__).info(
                        "%s shape %s has %d nm2 of %d; left to the post-processing",
                        layer, shape.polygon, shape.area(), least)

    guarded.guarded = True
    standalone.fix_min_area = guarded


def place_and_route(cell_name: str, netlist_path: Path, placement_path: Path, work: Path,
                    tech_path, iterations: int) -> Path:
    """Run lclayout on one cell in this process and write its raw GDS and routing record into work."""
    from lclayout.graphrouter.hv_router import HVGraphRouter
    from lclayout.graphrouter.pathfinder import PathFinderGraphRouter
    from lclayout.graphrouter.signal_router import DijkstraRouter
    from lclayout.place.euler_placer import EulerPlacer

    tech = load_tech(tech_path)
    _guard_area_fixing()
    raw_path = work / f"{cell_name}.gds"
    raw_path.unlink(missing_ok=True)

    record_path = work / f"{cell_name}.route.json"
    record_path.unlink(missing_ok=True)

    def make_router(count):
        return HVGraphRouter(PathFinderGraphRouter(_KeepLastRoute(DijkstraRouter()), max_iterations=count),
                             orientation_change_penalty=tech.orientation_change_penalty)

    router = LandingRouter(make_router, Geometry.from_tech(tech), iterations)
    layout = db.Layout()
    layouter = _layouter_class()(tech=tech, layout=layout, placer=EulerPlacer(), router=router)
    layouter._place_max_candidates = PLACEMENT_CANDIDATES

    errors = _ErrorLog()
    counts = _IterationLog()
    lclayout_logger = logging.getLogger("lclayout")
    lclayout_logger.addHandler(errors)
    lclayout_logger.addHandler(counts)
    try:
        top, _pins, _debug = layouter.create_cell_layout(cell_name, str(netlist_path),
                                                         str(placement_path))
        if not _lclayout_lvs(layout, top, netlist_path, cell_name):
            raise LayoutError(f"{cell_name}: lclayout's own LVS failed")
    except SystemExit as stop:
        raise LayoutError(f"{cell_name}: lclayout stopped with exit code {stop.code}") from None
    except (RouteLimitError, LandingError) as error:
        raise LayoutError(f"{cell_name}: {error}") from None
    except LayoutError:
        raise
    except Exception as error:
        traceback.print_exc()
        raise LayoutError(f"{cell_name}: lclayout failed: {type(error).__name__}: {error}") from None
    finally:
        lclayout_logger.removeHandler(errors)
        lclayout_logger.removeHandler(counts)
    if errors.messages:
        raise LayoutError(f"{cell_name}: lclayout reported errors: " + "; ".join(errors.messages))

    for writer in tech.output_writers:
        writer.write_layout(layout=layout, pin_geometries={}, top_cell=top, output_dir=str(work))
    if not raw_path.is_file():
        raise LayoutError(f"{cell_name}: lclayout wrote no {raw_path}")
    record_path.write_text(json.dumps({
        "iterations": counts.counts, "moved": router.moved,
        "landings": {net: [point[0], point[1], variant]
                     for net, (point, variant) in sorted(router.landings.items())}}) + "\n")
    return raw_path


def _fixed_address_prefix() -> list[str]:
    """setarch -R, where the machine allows it.

    Python 3.11 hashes None by its address, and lclayout keeps tuples holding None in
    sets, so its routing order follows address randomisation. A fixed hash seed and a
    fixed address space make a rebuild repeat the same layout.
    """
    setarch = shutil.which("setarch")
    if setarch is None:
        return []
    probe = subprocess.run([setarch, platform.machine(), "-R", "true"], capture_output=True)
    return [setarch, platform.machine(), "-R"] if probe.returncode == 0 else []


def run_lclayout(cell: Cell, work: Path, tech_path, iterations: int) -> tuple[Path, list, dict]:
    """Write lclayout's inputs for the cell and run it in its own process."""
    work.mkdir(parents=True, exist_ok=True)
    netlist_path = work / f"{cell.name}.neutral.spice"
    netlist_path.write_text(neutral_spice(cell))
    placement_path = work / f"{cell.name}.placement.json"
    columns = placement.write_placement(cell, placement_path)
    print(f"{cell.name}: {len(columns)} columns\n{placement.describe(columns)}", flush=True)

    prefix = _fixed_address_prefix()
    if not prefix:
        print(f"{cell.name}: setarch -R is not available, so the routing may differ between runs",
              flush=True)
    command = prefix + [sys.executable, "-m", "exlatch.layout.lclayout_run",
                        "--cell", cell.name, "--netlist", str(netlist_path),
                        "--placement", str(placement_path), "--work", str(work),
                        "--iterations", str(iterations)]
    if tech_path is not None:
        command += ["--tech", str(tech_path)]
    environment = dict(os.environ, PYTHONHASHSEED="0")
    environment["PYTHONPATH"] = os.pathsep.join(
        [str(PROJECT_ROOT)] + [part for part in environment.get("PYTHONPATH", "").split(os.pathsep)
                               if part])
    log_path = work / "lclayout.log"
    with open(log_path, "w") as log:
        finished = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if finished.returncode != 0:
        lines = log_path.read_text().strip().splitlines()
        reason = lines[-1] if lines else f"exit code {finished.returncode}"
        raise LayoutError(f"{reason} (log in {log_path})")
    raw_path = work / f"{cell.name}.gds"
    if not raw_path.is_file():
        raise LayoutError(f"{cell.name}: lclayout wrote no {raw_path} (log in {log_path})")
    try:
        record = json.loads((work / f"{cell.name}.route.json").read_text())
    except (OSError, ValueError) as error:
        raise LayoutError(f"{cell.name}: no routing record from lclayout ({error})") from None
    return raw_path, columns, record


def build(cell: Cell, out: Path, work: Path, tech_path, iterations: int) -> LayoutResult:
    """Lay out one cell: lclayout, then the row post-processing. Writes out/CELL.gds."""
    start = time.perf_counter()
    final_path = out / f"{cell.name}.gds"
    final_path.unlink(missing_ok=True)

    tech = load_tech(tech_path)
    raw_path, columns, record = run_lclayout(cell, work, tech_path, iterations)
    width_nm = finish.finish(raw_path, final_path, cell, tech, record["landings"])
    seconds = time.perf_counter() - start
    return LayoutResult(cell.name, final_path, width_nm / 1000, tech.unit_cell_height / 1000,
                        len(columns), seconds, iterations=record["iterations"], moved=record["moved"],
                        limit=iterations)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="exlatch.layout.lclayout_run",
                                     description="lclayout on one cell, in its own process")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", required=True, type=Path)
    parser.add_argument("--placement", required=True, type=Path)
    parser.add_argument("--work", required=True, type=Path)
    parser.add_argument("--tech")
    parser.add_argument("--iterations", type=int, required=True)
    arguments = parser.parse_args(argv)

    logging.basicConfig(level=logging.INFO, format="%(levelname)s %(name)s: %(message)s")
    try:
        raw_path = place_and_route(arguments.cell, arguments.netlist, arguments.placement,
                                   arguments.work, arguments.tech, arguments.iterations)
    except (LayoutError, TechError) as error:
        print(f"{error}", flush=True)
        return 1
    print(f"{arguments.cell}: wrote {raw_path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
