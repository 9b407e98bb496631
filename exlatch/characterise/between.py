"""Constraint check between table points."""

from __future__ import annotations

import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from exlatch.characterise import cells, runs
from exlatch.characterise.corners import CornerError, kit_root, read_corners
from exlatch.characterise.liberty import library_name
from exlatch.characterise.ngspice import RunError, subckt_ports
from exlatch.liberty_tables import Liberty, LibertyError
from exlatch.pending import PendingError, listed_keys

NS = 1e-9
PF = 1e-12

# each axis is checked at the middle of the table interval that holds a slew of the arrays: clock and enable slews of
# 30 to 100 ps, and the captured data, which one flip-flop drives into a column of bits at about 0.35 ns
NEAR_NS = ((0.03, 0.03), (0.075, 0.075), (0.075, 0.35), (0.35, 0.075))
CELLS = ("exl_gglatch_d2_1", "exl_gglatch_d4_1", "exl_wcgate_1")
PENDING_PREFIX = "between:"

# A storage output's load is part of every capture, so the points of a cell with one are tried again with the most
# that the library lets that output drive, and never with less than one read driver's A and its wire in the arrays
# (0.7 to 2.7 fF beyond the two cells' own in the extraction of the routed arrays), at the points above and at the
# fastest slews of each table.
READ_DRIVER = ("exl_rdrv_1", "A")
READ_WIRE_PF = 0.003


class BetweenError(RuntimeError):
    """A check point that cannot be read from the library."""


@dataclass(frozen=True)
class Point:
    """One constraint or pulse width, read from the library between its points or at its fastest slews, to be tried in
    ngspice."""

    corner: str
    cell: str
    timing_type: str
    table: str
    pin: str
    related: str
    near: tuple
    slews: tuple
    value: float
    # the data edge and the side (0 setup, 1 hold) of a constraint, or the pulses of a width
    window: cells.Window | None = None
    side: int = 0
    pulses: tuple = ()
    # the storage output and its load in pF, where it is not the characteriser's light load
    load: tuple = ()
    # the point is the table's own entry at its fastest slews
    fastest: bool = False

    @property
    def place(self) -> str:
        return f"{'at' if self.fastest else 'near'}_{'_'.join(f'{slew:g}' for slew in self.near)}"

    @property
    def key(self) -> str:
        loaded = f"/{self.load[0]}_{self.load[1]:g}pF" if self.load else ""
        return (f"{PENDING_PREFIX}{self.cell}/{self.corner}/{self.timing_type}/{self.table}/{self.pin}/"
                f"{self.place}{loaded}")

    def where(self) -> str:
        pins = (self.related, self.pin) if self.window is not None else (self.pin,)
        slews = ", ".join(f"{pin} {slew:.4g} ns" for pin, slew in zip(pins, self.slews))
        loaded = f", {self.load[0]} {self.load[1]:g} pF" if self.load else ""
        return f"{self.cell} {self.corner} {self.timing_type} {self.table} of {self.pin} at {slews}{loaded}"

    @property
    def load_farads(self) -> float:
        return self.load[1] * PF if self.load else runs.LIGHT_LOAD


def middle_near(index: list[float], near: float, where: str) -> float:
    """Middle of the interval of an index that holds a slew, so that the point lies between table points."""
    for low, high in zip(index, index[1:]):
        if low <= near < high:
            return 0.5 * (low + high)
    raise BetweenError(f"{where}: {near:g} ns lies outside the index ({', '.join(f'{value:g}' for value in index)})")


def storage_load(liberty: Liberty, cell: str, pin: str) -> float:
    """Load in pF of a storage output in the check: its max_capacitance, or one read driver and its wire if more."""
    try:
        most = liberty.attribute(cell, "max_capacitance", pin)
        reader = liberty.attribute(READ_DRIVER[0], "capacitance", READ_DRIVER[1])
    except LibertyError as error:
        raise BetweenError(str(error)) from None
    if most <= 0 or reader <= 0:
        raise BetweenError(f"{liberty.path}: {cell} {pin} max_capacitance {most:g} pF and {READ_DRIVER[0]} "
                           f"{READ_DRIVER[1]} capacitance {reader:g} pF must both be positive")
    return max(most, reader + READ_WIRE_PF)


def table_points(liberty: Liberty, corner: str, cell: str, load: tuple = (), fastest: bool = False) -> list[Point]:
    """Every setup and hold table of a cell, and its pulse width, at each check slew or at the fastest slews."""
    kind = cells.kind_of(cell)
    points = []
    for window in cells.windows(kind):
        for side, race in enumerate((window.setup, window.hold)):
            closing = "falling" if dict(race.clock_edge)[race.clock] == 0 else "rising"
            timing_type = f"{race.kind}_{closing}"
            table = "rise_constraint" if race.data_rising else "fall_constraint"
            try:
                indices, _, where = liberty.grid(cell, race.data, race.clock, timing_type, table, 2)
                for near in ((indices[0][0], indices[1][0]),) if fastest else NEAR_NS:
                    slews = near if fastest else tuple(middle_near(index, slew, where)
                                                       for index, slew in zip(indices, near))
                    value = liberty.interpolated(cell, race.data, race.clock, timing_type, table, slews)
                    points.append(Point(corner, cell, timing_type, table, race.data, race.clock, near, slews, value,
                                        window, side, load=load, fastest=fastest))
            except LibertyError as error:
                raise BetweenError(str(error)) from None
    for clock in dict.fromkeys(pulse.clock for pulse in kind.pulses):
        pulses = tuple(pulse for pulse in kind.pulses if pulse.clock == clock)
        try:
            indices, _, where = liberty.grid(cell, clock, clock, "min_pulse_width", "rise_constraint", 1)
            nears = [(indices[0][0],)] if fastest else sorted({(related,) for related, _ in NEAR_NS})
            for near in nears:
                slews = near if fastest else (middle_near(indices[0], near[0], where),)
                value = liberty.interpolated(cell, clock, clock, "min_pulse_width", "rise_constraint", slews)
                points.append(Point(corner, cell, "min_pulse_width", "rise_constraint", clock, clock, near,
                                    slews * 2, value, pulses=pulses, load=load, fastest=fastest))
        except LibertyError as error:
            raise BetweenError(str(error)) from None
    return points


def constraint_points(liberty: Liberty, corner: str, cell: str) -> list[Point]:
    """The points of a cell at the light load, and those of each storage output at its check load."""
    points = table_points(liberty, corner, cell)
    for output in cells.kind_of(cell).storage_outputs:
        load = (output.pin, storage_load(liberty, cell, output.pin))
        points += table_points(liberty, corner, cell, load) + table_points(liberty, corner, cell, load, fastest=True)
    return points


def try_point(point: Point, setup: runs.Setup) -> list[tuple[str, runs.Checked]]:
    """Simulate a point at exactly its interpolated value; a width is tried with each pulse that it covers."""
    related, constrained = (slew * NS for slew in point.slews)
    value = point.value * NS
    load = point.load_farads
    place = point.place + runs.load_label(load)
    if point.window is not None:
        side = ("setup", "hold")[point.side]
        name = f"{point.window.name}_{side}_{place}"
        return [(side, runs.race_at(setup, point.window, point.side, value, related, constrained, name, load))]
    return [(pulse.name, runs.pulse_at(setup, pulse, value, related, f"{pulse.name}_{place}", load))
            for pulse in point.pulses]


def describe(what: str, checked: runs.Checked) -> str:
    seen, reference = checked.seen, checked.reference
    if not seen.right:
        return f"{what}: {seen.why}"
    if seen.delay is None:
        return f"{what}: output moves {seen.moved:.1%} of the swing (limit {runs.GLITCH_SHARE:.0%})"
    push = seen.delay / reference.delay - 1
    return (f"{what}: delay {seen.delay / NS * 1000:.2f} ps against {reference.delay / NS * 1000:.2f} ps with the data "
            f"clear, {push:+.1%} (limit {runs.PUSH_OUT_SHARE:+.0%})")


def verdicts(results: dict[str, list[tuple[str, runs.Checked]] | str], listed: set[str]) -> tuple[list[str], int]:
    """Report lines and the count of failures that make the check fail.

    A point fails when it does not work; a point listed as pending may fail, but one that works must leave the list."""
    lines, failed = [], 0
    for key, result in results.items():
        if isinstance(result, str):
            lines.append(f"between: FAIL {key}: could not be tried: {result}")
            failed += 1
            continue
        works = all(checked.works for _, checked in result)
        text = "; ".join(describe(what, checked) for what, checked in result)
        if works and key in listed:
            lines.append(f"between: FAIL {key} works but is listed in signoff/pending: {text}")
            failed += 1
        elif works:
            lines.append(f"between: pass {key}: {text}")
        elif key in listed:
            lines.append(f"between: miss {key} (listed in signoff/pending): {text}")
        else:
            lines.append(f"between: FAIL {key}: {text}")
            failed += 1
    for key in sorted(listed - set(results)):
        lines.append(f"between: FAIL {key} is listed in signoff/pending but is no check point")
        failed += 1
    return lines, failed


def pending_keys(path: Path) -> set[str]:
    try:
        return listed_keys(path, PENDING_PREFIX)
    except PendingError as error:
        raise BetweenError(str(error)) from None


def run_point(task):
    point, setup = task
    try:
        return point.key, try_point(point, setup)
    except (runs.CharacteriseError, RunError) as error:
        return point.key, str(error)


def main(argv=None, prog="exlatch.characterise.between") -> int:
    parser = argparse.ArgumentParser(prog=prog, description=__doc__)
    parser.add_argument("--lib", default="build/lib", help="folder of CORNER/exlatch_CORNER.lib")
    parser.add_argument("--limits", default="signoff/exlatch.limits.toml", help="specification with the corners")
    parser.add_argument("--extracted", default="build/extracted", help="folder of signoff extract's netlists")
    parser.add_argument("--pending", default="signoff/pending", help="the list of what is not met yet")
    parser.add_argument("--work", default="build/between", help="folder for the ngspice runs")
    parser.add_argument("--cell", action="append", help="cell name (repeatable); default the bits and the clock gate")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once")
    arguments = parser.parse_args(argv)

    # read every point before any run
    tasks = []
    try:
        corners = read_corners(Path(arguments.limits))
        root = kit_root()
        listed = pending_keys(Path(arguments.pending))
        for corner in corners:
            liberty = Liberty(Path(arguments.lib) / corner.name / f"{library_name(corner)}.lib")
            for cell in arguments.cell or CELLS:
                netlist = Path(arguments.extracted) / f"{cell}.spice"
                subckt_ports(netlist, cell)
                setup = runs.Setup(corner, netlist, cell, cells.kind_of(cell), root,
                                   Path(arguments.work) / corner.name / cell)
                tasks += [(point, setup) for point in constraint_points(liberty, corner.name, cell)]
    except (CornerError, LibertyError, BetweenError, RunError, KeyError, ValueError) as error:
        print(f"between: FAIL {str(error).strip(chr(39))}", flush=True)
        return 1
    if not tasks:
        print("between: FAIL no check point", flush=True)
        return 1

    # simulate each point at its interpolated value
    print(f"between: {len(tasks)} points, each tried at the value that the library gives between its points",
          flush=True)
    points = {point.key: point for point, _ in tasks}
    with ProcessPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        results = dict(pool.map(run_point, tasks))
    for key in results:
        point = points[key]
        print(f"between: {key} is {point.value * 1000:.2f} ps in the library ({point.where()})", flush=True)
    lines, failed = verdicts(results, listed)
    print("\n".join(lines), flush=True)
    print(f"between: {len(results) - failed} of {len(results)} points pass or are listed", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
