"""Critical charge: the least strike that flips a stored value, node by node."""

from __future__ import annotations

import math
import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from exlatch.characterise import measure
from exlatch.characterise.ngspice import RunError, internal_nets, subckt_ports
from exlatch.characterise.ngspice import run_text as run_deck
from exlatch.study.guard import Simulator, with_ports

PS, NS, FC = 1e-12, 1e-9, 1e-15

# write the value, then strike once the bit holds it, and read it 4 ns later
WRITE_START = 0.2 * NS
WRITE_END = 1.0 * NS
STRIKE = 2.0 * NS
READ = 6.0 * NS
EDGE = 50 * PS
MAX_STEP = 10 * PS

# double-exponential pulses: rise and fall time constants
PULSES = {"": (5 * PS, 50 * PS), "long": (5 * PS, 150 * PS)}
LIMIT_FC = 200.0
ESTIMATE_FC = 15.0
FLOOR_FC = 0.05
RESOLUTION = 1.01
PULSE_POINTS = 80


class QcritError(RuntimeError):
    """A strike run or search that gave no figure."""


@dataclass(frozen=True)
class Target:
    """A storage cell: how it is written, what is read, and which nodes are struck."""

    cell: str
    netlist: Path
    data: str
    enable: str
    enable_n: str | None
    output: str
    inverting: bool
    nodes: tuple
    values: tuple = (0, 1)
    label: str = ""

    def output_level(self, value: int) -> int:
        return 1 - value if self.inverting else value


def bit_target(cell: str, netlist: Path) -> Target:
    """A bit, struck on Y and on every inner net that its extraction has: X, YD, the chain and the stacks."""
    return Target(cell, netlist, "D", "W", "W_N", "Q_N", True, ("Q_N", *internal_nets(netlist, cell)))


KIT_LATCH = "sg13g2_dlhq_1"


def kit_target(netlist: Path) -> Target:
    return Target(KIT_LATCH, netlist, "D", "GATE", None, "Q", False, ("qint", "qint_b"), label="kit_")


def pulse_points(charge_fc: float, rise: float, fall: float, start: float = STRIKE) -> list[tuple[float, float]]:
    """A double-exponential current as straight pieces whose area is the charge, less than 10 ppm over."""
    span = 10 * fall
    times = sorted({0.0, *(rise * 8 * index / PULSE_POINTS for index in range(PULSE_POINTS // 2)),
                    *(span * (index / (PULSE_POINTS // 2)) ** 2 for index in range(1, PULSE_POINTS // 2 + 1))})
    shape = [math.exp(-time / fall) - math.exp(-time / rise) for time in times]
    area = sum(0.5 * (shape[index] + shape[index - 1]) * (times[index] - times[index - 1]) for index in range(1, len(times)))
    scale = charge_fc * FC / area if area > 0 else 0.0

    # drop a point that lands on the one before once the strike time is added
    points = []
    for time, value in zip(times, shape):
        if not points or start + time > points[-1][0]:
            points.append((start + time, value * scale))
    return points + [(start + span + PS, 0.0)]


def deck_text(simulator: Simulator, target: Target, netlist: Path, value: int, node: str | None, push_down: bool,
              charge_fc: float, pulse: str, probes: list[str]) -> str:
    vdd = simulator.vdd
    ports = subckt_ports(netlist, target.cell)
    enable = [(0, 0), (WRITE_START, 0), (WRITE_START + EDGE, 1), (WRITE_END, 1), (WRITE_END + EDGE, 0)]
    lines = [f"* strike of {charge_fc:g} fC on {node} of {target.cell} holding {value}", *simulator.header,
             f".include {netlist.resolve()}", f"vsupply VDD 0 {vdd:g}", "vground VSS 0 0",
             f"vdata {target.data} 0 {value * vdd:g}",
             f"venable {target.enable} 0 pwl({' '.join(f'{time:.4e} {level * vdd:g}' for time, level in enable)})"]
    if target.enable_n:
        lines.append(f"venable_n {target.enable_n} 0 pwl({' '.join(f'{time:.4e} {(1 - level) * vdd:g}' for time, level in enable)})")
    lines.append(f"xcell {' '.join(ports)} {target.cell}")
    if node is not None and charge_fc > 0:
        rise, fall = PULSES[pulse]
        points = " ".join(f"{time:.6e} {current:.6e}" for time, current in pulse_points(charge_fc, rise, fall))
        # a current out of a high node pulls it down, into a low node pushes it up
        ends = f"{node} 0" if push_down else f"0 {node}"
        lines.append(f"istrike {ends} pwl(0 0 {points})")
    lines += [".option method=gear reltol=1e-4", ".control", *simulator.control, "set wr_singlescale",
              "set wr_vecnames", "option numdgt=9", f"tran {MAX_STEP:.3e} {READ:.3e} 0 {MAX_STEP:.3e}",
              f"wrdata strike.txt {' '.join(probes)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Strike:
    """One search: a node, the value it holds, the pulse, and which way the strike pushes."""

    target: Target
    simulator: Simulator
    netlist: Path
    value: int
    node: str
    push_down: bool
    pulse: str
    folder: Path

    @property
    def name(self) -> str:
        suffix = f"_{self.pulse}" if self.pulse else ""
        return f"{self.target.label}{self.node.lower()}_{self.value}{suffix}_fc"

    def flips(self, charge_fc: float, trial: str) -> bool:
        folder = self.folder / self.name / trial
        probe = f"v({self.target.output})"
        run_deck(deck_text(self.simulator, self.target, self.netlist, self.value, self.node, self.push_down,
                           charge_fc, self.pulse, [probe]), folder, "strike")
        wave = measure.read_wrdata(folder / "strike.txt", f"{folder}/strike")
        held = self.target.output_level(self.value)
        return abs(wave[probe][-1] - held * self.simulator.vdd) > 0.5 * self.simulator.vdd


def least_charge(flips, limit: float = LIMIT_FC, estimate: float = ESTIMATE_FC) -> float:
    """Least charge that flips, to RESOLUTION; the limit itself, after one run, where that does not flip."""
    if not flips(limit):
        return limit
    low, high = estimate / 2, min(estimate * 2, limit)

    # widen the bracket around the estimate until low holds and high flips
    if flips(low):
        while True:
            high, low = low, low / 2
            if low < FLOOR_FC:
                raise QcritError(f"flips even at {high:g} fC, below the {FLOOR_FC:g} fC floor")
            if not flips(low):
                break
    else:
        while high < limit and not flips(high):
            low, high = high, min(high * 2, limit)

    return narrowed(flips, low, high)


def narrowed(flips, low: float, high: float) -> float:
    """Halve a bracket whose low end holds and high end flips, on a log scale, to RESOLUTION; the high end."""
    while high / low > RESOLUTION:
        middle = math.sqrt(low * high)
        if flips(middle):
            high = middle
        else:
            low = middle
    return high


def search(strike: Strike) -> tuple[str, float, int]:
    """Run one search; a module-level function, so that the pool can send it to a process."""
    count = iter(range(10_000))
    runs = []

    def flips(charge):
        runs.append(charge)
        return strike.flips(charge, f"trial{next(count):03d}")

    return strike.name, least_charge(flips), len(runs)


def held_levels(target: Target, simulator: Simulator, netlist: Path, value: int, folder: Path) -> dict[str, int]:
    """Run the write with no strike: the value must stay, and every struck node's level is read."""
    probes = [f"v({target.output})", *(f"v({node})" for node in target.nodes)]
    run = folder / f"{target.label}quiet_{value}"
    run_deck(deck_text(simulator, target, netlist, value, None, True, 0.0, "", probes), run, "strike")
    wave = measure.read_wrdata(run / "strike.txt", f"{run}/strike")
    output = wave[probes[0]]
    held = target.output_level(value)
    if abs(output[-1] - held * simulator.vdd) > 0.1 * simulator.vdd:
        raise QcritError(f"{run}: {target.cell} does not hold {value} with no strike "
                         f"({target.output} ends at {output[-1]:.3f} V)")
    return {node: int(measure.value_at(wave.time, wave[f"v({node})"], STRIKE) > 0.5 * simulator.vdd)
            for node in target.nodes}


def strikes(target: Target, simulator: Simulator, folder: Path, stretch: tuple = ()) -> list[Strike]:
    """Every search of a target: each node and stored value, and the long pulse on the stretch nodes."""
    inner = [node for node in target.nodes if node.lower() not in {port.lower() for port in subckt_ports(target.netlist, target.cell)}]
    netlist = with_ports(target.netlist, target.cell, inner, folder / f"{target.label}netlist")
    found = []
    for value in target.values:
        levels = held_levels(target, simulator, netlist, value, folder)
        for node in target.nodes:
            found.append(Strike(target, simulator, netlist, value, node, levels[node] == 1, "", folder))
            if node.lower() in {name.lower() for name in stretch}:
                found.append(Strike(target, simulator, netlist, value, node, levels[node] == 1, "long", folder))
    return found


def weakest(figures: dict[str, float], names) -> float:
    """The least of the named figures."""
    chosen = [figures[name] for name in names]
    if not chosen:
        raise QcritError("no figure to pick the weakest from")
    return min(chosen)


def run_bench(bit: Target, kit: Target, simulator: Simulator, folder: Path, jobs: int | None = None) -> dict[str, float]:
    """Every figure of one bit beside the kit latch, at one corner."""
    searches = strikes(bit, simulator, folder, stretch=("X", "Q_N")) + strikes(kit, simulator, folder)
    with ProcessPoolExecutor(max_workers=jobs or os.cpu_count() or 1) as pool:
        results = list(pool.map(search, searches))
    figures = {name: value for name, value, _ in results}
    bit_names = [strike.name for strike in searches if strike.target is bit and not strike.pulse]
    kit_names = [strike.name for strike in searches if strike.target is kit]
    figures["kit_weakest_fc"] = weakest(figures, kit_names)
    figures["weakest_ratio"] = weakest(figures, bit_names) / figures["kit_weakest_fc"]
    y_names = [name for name in bit_names if name.startswith("q_n_")]
    figures["y_ratio"] = weakest(figures, y_names) / figures["kit_weakest_fc"]
    figures["runs"] = sum(runs for _, _, runs in results)
    return figures
