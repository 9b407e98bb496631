"""Kit inverter chain against Liberty."""

from __future__ import annotations

import argparse
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from exlatch.characterise import measure
from exlatch.characterise.corners import Corner, CornerError, corner_named, kit_root
from exlatch.characterise.ngspice import RunError, subckt_ports
from exlatch.liberty_tables import Liberty, LibertyError, word
from exlatch.study import guard

CELL = "sg13g2_inv_1"
CORNER = "typ_1p20V_25C"
NETLIST = Path("build/extracted/sg13g2_inv_1.spice")
LIMITS = Path("signoff/exlatch.limits.toml")
FOLDER = Path("build/study/kitchain")
STAGES = 4
TOLERANCE = 0.10

# 20% to 80% of a straight rail-to-rail ramp
SLEW_SHARE = 0.6

# library settings that the slew and delay figures above assume
LIBRARY_NUMBERS = {
    "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
    "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80,
    "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
    "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
    "slew_derate_from_library": 1,
}
AXES = ("input_net_transition", "total_output_net_capacitance")


class KitChainError(RuntimeError):
    """A chain run or Liberty sum that gave no figure."""


@dataclass(frozen=True)
class Stage:
    """One inverter of the Liberty sum, in ns and pF."""

    rising: bool
    slew_ns: float
    load_pf: float
    delay_ns: float
    transition_ns: float

    @property
    def delay_table(self) -> str:
        return "cell_rise" if self.rising else "cell_fall"

    @property
    def transition_table(self) -> str:
        return "rise_transition" if self.rising else "fall_transition"


@dataclass(frozen=True)
class Comparison:
    """Bench and Liberty delay of the chain for one edge of its output."""

    edge: str
    bench_ps: float
    liberty_ps: float
    stages: tuple[Stage, ...] = ()

    @property
    def ratio(self) -> float:
        return self.bench_ps / self.liberty_ps

    @property
    def agrees(self) -> bool:
        return agrees(self.bench_ps, self.liberty_ps)


def agrees(bench: float, liberty: float) -> bool:
    return abs(bench - liberty) <= TOLERANCE * liberty


def inverter_roles(netlist: Path) -> list[str]:
    """Port names of the extracted inverter, in .subckt order, checked against A, Y, VDD and VSS."""
    ports = subckt_ports(netlist, CELL)
    if sorted(ports) != ["A", "VDD", "VSS", "Y"]:
        raise KitChainError(f"{netlist}: .subckt {CELL} has ports {' '.join(ports)}, not A, Y, VDD and VSS")
    return ports


def deck_text(simulator: guard.Simulator, netlist: Path) -> str:
    ports = inverter_roles(netlist)
    nets = ["in", *(f"s{number}" for number in range(1, STAGES)), "out", "tail"]

    # wire each stage, then one more inverter as the last stage's load
    instances = []
    for number, (source, target) in enumerate(zip(nets, nets[1:]), start=1):
        roles = {"A": source, "Y": target, "VDD": "VDD", "VSS": "VSS"}
        name = f"xstage{number}" if number <= STAGES else "xload"
        instances.append(f"{name} {' '.join(roles[port] for port in ports)} {CELL}")

    # shape the input like the bench's Y, which falls on a write and rises back, so guard_edges reads it unchanged
    half = guard.EDGE / 2
    points = [(0, 1), (guard.D_RISES - half, 1), (guard.D_RISES + half, 0), (guard.D_FALLS - half, 0),
              (guard.D_FALLS + half, 1)]
    lines = [f"* chain of {STAGES} {CELL}", *simulator.header, f".include {netlist.resolve()}",
             f"vsupply VDD 0 {simulator.vdd:g}", "vground VSS 0 0",
             f"vinput in 0 pwl({guard.pwl(points, simulator.vdd)})", *instances,
             ".option method=gear reltol=1e-4", ".control", *simulator.control, "set wr_singlescale",
             "set wr_vecnames", "option numdgt=9",
             f"tran {guard.MAX_STEP:.3e} {guard.STOP:.3e} 0 {guard.MAX_STEP:.3e}",
             "wrdata kitchain.txt v(in) v(out)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_chain(simulator: guard.Simulator, netlist: Path, folder: Path) -> guard.Edges:
    """Simulate the chain once and measure its delay for each output edge, as the guard bench does."""
    guard.run_deck(deck_text(simulator, netlist), folder, "kitchain")
    wave = measure.read_wrdata(folder / "kitchain.txt", f"{folder}/kitchain")
    edges = guard.guard_edges(wave.time, wave["v(in)"], wave["v(out)"], simulator.vdd)
    if edges.rise_ps <= 0 or edges.fall_ps <= 0:
        raise KitChainError(f"{folder}/kitchain: the chain output does not follow its input")
    return edges


def typical_corner(limits: Path = LIMITS) -> Corner:
    return corner_named(limits, CORNER)


def kit_liberty() -> Path:
    return kit_root() / "libs.ref/sg13g2_stdcell/lib" / f"sg13g2_stdcell_{CORNER}.lib"


def bracket(index: list[float], wanted: float, axis: int, where: str) -> tuple[int, int, float]:
    """The two index points around a value and its share of the way from the first to the second.

    Past either end the share runs below 0 or above 1 from the two end points, the linear extrapolation
    that static timing applies to a table."""
    if len(index) < 2 or any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise LibertyError(f"{where}: index_{axis} does not rise through two points or more")
    if wanted < 0:
        raise LibertyError(f"{where}: {wanted:g} on index_{axis} is below zero")
    if wanted <= index[0]:
        low, high = 0, 1
    elif wanted >= index[-1]:
        low, high = len(index) - 2, len(index) - 1
    else:
        high = next(position for position, value in enumerate(index) if value >= wanted)
        low = high - 1
    return low, high, (wanted - index[low]) / (index[high] - index[low])


def bilinear(index_1: list[float], index_2: list[float], values: list[list[float]], point: tuple[float, float],
             where: str) -> float:
    """Table value at a point, interpolated, or extrapolated past the ends, along each axis in turn."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise LibertyError(f"{where}: values are not {len(index_1)} by {len(index_2)}, as the index says")
    first_low, first_high, first_share = bracket(index_1, point[0], 1, where)
    second_low, second_high, second_share = bracket(index_2, point[1], 2, where)

    def along_second(row: int) -> float:
        return values[row][second_low] + second_share * (values[row][second_high] - values[row][second_low])

    return along_second(first_low) + first_share * (along_second(first_high) - along_second(first_low))


def library_setting(liberty: Liberty, name: str):
    given = liberty.library.get_attributes(name)
    if len(given) != 1:
        raise LibertyError(f"{liberty.path}: {name} is {'missing' if not given else 'given more than once'}")
    return given[0]


def is_number(text: str, expected: float) -> bool:
    try:
        return float(text) == expected
    except ValueError:
        return False


def check_units(liberty: Liberty) -> None:
    """Fail unless the library counts in ns and pF and measures slews and delays as the sum assumes."""
    time_unit = word(library_setting(liberty, "time_unit"))
    if time_unit.lower() != "1ns":
        raise LibertyError(f"{liberty.path}: time_unit is {time_unit}, not 1ns")
    load_unit = library_setting(liberty, "capacitive_load_unit")
    parts = [word(part).lower() for part in load_unit] if isinstance(load_unit, list) else [word(load_unit)]
    if len(parts) != 2 or not is_number(parts[0], 1) or parts[1] != "pf":
        raise LibertyError(f"{liberty.path}: capacitive_load_unit is ({','.join(parts)}), not (1,pf)")
    for name, expected in LIBRARY_NUMBERS.items():
        value = word(library_setting(liberty, name))
        if not is_number(value, expected):
            raise LibertyError(f"{liberty.path}: {name} is {value}, not {expected}")


def lookup(liberty: Liberty, table: str, slew_ns: float, load_pf: float) -> float:
    """One timing table of the inverter's A to Y arc at a slew and load."""
    where = f"{liberty.path}: cell {CELL}: table {table} of pin Y, combinational related to A"
    group = liberty.table(CELL, "Y", "A", "combinational", table, where)

    # order the point as the table's template names its axes
    templates = liberty.library.get_groups("lu_table_template", word(group.args[0])) if group.args else []
    if len(templates) != 1:
        raise LibertyError(f"{where}: no single lu_table_template {group.args[0] if group.args else '(unnamed)'}")
    axes = tuple(word(value) for name in ("variable_1", "variable_2") for value in templates[0].get_attributes(name))
    if sorted(axes) != sorted(AXES):
        raise LibertyError(f"{where}: template axes are {', '.join(axes) or 'missing'}, not {' and '.join(AXES)}")
    given = {"input_net_transition": slew_ns, "total_output_net_capacitance": load_pf}
    point = (given[axes[0]], given[axes[1]])

    indices = []
    for axis in (1, 2):
        index = liberty.rows(group, f"index_{axis}", where)
        if len(index) != 1:
            raise LibertyError(f"{where}: index_{axis} is not a single list")
        indices.append(index[0])
    return bilinear(indices[0], indices[1], liberty.rows(group, "values", where), point, where)


def liberty_stages(liberty: Liberty, output_rising: bool) -> list[Stage]:
    """Each stage of the chain read from the Liberty, the slew of one feeding the next."""
    load = liberty.attribute(CELL, "capacitance", "A")
    slew = SLEW_SHARE * guard.EDGE / guard.NS
    stages = []
    for number in range(1, STAGES + 1):
        # alternate the stages so that the last one has the chain output's sense
        rising = output_rising if (STAGES - number) % 2 == 0 else not output_rising
        table = "cell_rise" if rising else "cell_fall"
        delay = lookup(liberty, table, slew, load)
        transition = lookup(liberty, "rise_transition" if rising else "fall_transition", slew, load)
        stages.append(Stage(rising, slew, load, delay, transition))
        slew = transition
    return stages


def compare(netlist: Path = NETLIST, folder: Path = FOLDER, liberty_path: Path | None = None) -> list[Comparison]:
    """Bench figure, Liberty sum and their agreement for the chain output's rise and fall."""
    inverter_roles(netlist)
    simulator = guard.Simulator.from_corner(typical_corner())
    print(f"simulating {STAGES} {CELL} from {netlist} at {CORNER} in {folder}")
    edges = measure_chain(simulator, netlist, folder)
    print(f"bench: rise {edges.rise_ps:.3f} ps, fall {edges.fall_ps:.3f} ps")

    liberty_path = liberty_path or kit_liberty()
    print(f"reading {liberty_path}")
    liberty = Liberty(liberty_path)
    check_units(liberty)
    comparisons = []
    for edge, rising, bench in (("rise", True, edges.rise_ps), ("fall", False, edges.fall_ps)):
        stages = liberty_stages(liberty, rising)
        total = sum(stage.delay_ns for stage in stages) * guard.NS / guard.PS
        comparisons.append(Comparison(edge, bench, total, tuple(stages)))
    return comparisons


def main(argv=None, prog="exlatch.study.kitchain") -> int:
    parser = argparse.ArgumentParser(prog=prog, description=__doc__)
    parser.add_argument("netlist", nargs="?", type=Path, default=NETLIST,
                        help=f"{CELL} as signoff extract writes it (default {NETLIST})")
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    try:
        comparisons = compare(arguments.netlist)
    except (RunError, KitChainError, CornerError, LibertyError, measure.MeasureError) as error:
        print(f"{prog}: {error}", file=sys.stderr)
        print(f"failed after {time.monotonic() - start:.1f} s")
        return 1

    # show each stage, then each edge against the limit
    for comparison in comparisons:
        for number, stage in enumerate(comparison.stages, start=1):
            print(f"  {comparison.edge} stage {number}: {stage.delay_table} at {stage.slew_ns * 1000:.2f} ps "
                  f"and {stage.load_pf * 1000:.3f} fF gives {stage.delay_ns * 1000:.3f} ps, "
                  f"{stage.transition_table} {stage.transition_ns * 1000:.2f} ps")
    for comparison in comparisons:
        verdict = "agrees" if comparison.agrees else f"off by more than {TOLERANCE:.0%}"
        print(f"{comparison.edge}: bench {comparison.bench_ps:.3f} ps, Liberty {comparison.liberty_ps:.3f} ps, "
              f"ratio {comparison.ratio:.3f}, {verdict}")
    print(f"took {time.monotonic() - start:.1f} s")
    return 0 if all(comparison.agrees for comparison in comparisons) else 1


if __name__ == "__main__":
    sys.exit(main(prog="python -m exlatch.study.kitchain"))
