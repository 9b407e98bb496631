"""Guard delay: Y to YD through the delay chain, on the extracted bit."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from exlatch.characterise import measure
from exlatch.characterise.corners import Corner, kit_root, model_lines, osdi_lines
from exlatch.characterise.ngspice import RunError, subckt_ports
from exlatch.characterise.ngspice import run_text as run_deck

PS = 1e-12
NS = 1e-9

# a write with W high: D rises at the first time and falls at the second, with 20 ps edges
EDGE = 20 * PS
D_RISES = 1 * NS
D_FALLS = 3 * NS
STOP = 5 * NS
MAX_STEP = 2 * PS
SETTLED_SHARE = 0.1


class GuardError(RuntimeError):
    """A guard-delay run that gave no figure."""


@dataclass(frozen=True)
class Edges:
    rise_ps: float
    fall_ps: float

    @property
    def fast_edge_ps(self) -> float:
        return min(self.rise_ps, self.fall_ps)

    @property
    def slow_edge_ps(self) -> float:
        return max(self.rise_ps, self.fall_ps)

    def lines(self) -> list[str]:
        return [f"{name} = {getattr(self, name):.3f}" for name in ("rise_ps", "fall_ps", "fast_edge_ps", "slow_edge_ps")]


@dataclass(frozen=True)
class Simulator:
    """How a deck gets its models: signoff's header file, or the project's own corner lines."""

    header: list[str]
    control: list[str]
    vdd: float

    # ngspice otherwise evaluates the devices in more than one thread, and runs in a pool of one
    # process per core then wait on each other: eight at once took 10 to 20 s for a 0.7 s run
    ONE_THREAD = "set num_threads=1"

    @classmethod
    def from_signoff(cls, environment) -> "Simulator":
        return cls([f'.include "{environment["SIGNOFF_HEADER"]}"'], [cls.ONE_THREAD], float(environment["SIGNOFF_VDD"]))

    @classmethod
    def from_corner(cls, corner: Corner) -> "Simulator":
        root = kit_root()
        return cls([*model_lines(corner, root), f".param vdd={corner.vdd:g}"], [*osdi_lines(root), cls.ONE_THREAD],
                   corner.vdd)


def pwl(points, vdd: float) -> str:
    return " ".join(f"{time:.6e} {level * vdd:.6g}" for time, level in points)


def deck_text(simulator: Simulator, netlist: Path, cell: str, probes: list[str], name: str = "guard") -> str:
    ports = subckt_ports(netlist, cell)
    data = [(0, 0), (D_RISES - EDGE / 2, 0), (D_RISES + EDGE / 2, 1), (D_FALLS - EDGE / 2, 1), (D_FALLS + EDGE / 2, 0)]
    lines = [f"* guard delay of {cell}", *simulator.header, f".include {netlist.resolve()}",
             f"vsupply VDD 0 {simulator.vdd:g}", "vground VSS 0 0", f"vwrite W 0 {simulator.vdd:g}", "vwrite_n W_N 0 0",
             f"vdata D 0 pwl({pwl(data, simulator.vdd)})", f"xdut {' '.join(ports)} {cell}",
             ".option method=gear reltol=1e-4", ".control", *simulator.control, "set wr_singlescale", "set wr_vecnames",
             "option numdgt=9", f"tran {MAX_STEP:.3e} {STOP:.3e} 0 {MAX_STEP:.3e}",
             f"wrdata {name}.txt {' '.join(probes)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def follows(time, source, target, vdd: float, moments) -> bool:
    """True when the target sits at the source's logic level at every moment, as an even chain must."""
    for moment in moments:
        level = 1 if measure.value_at(time, source, moment) > 0.5 * vdd else 0
        volts = measure.value_at(time, target, moment)
        if abs(volts - level * vdd) > SETTLED_SHARE * vdd:
            return False
    return True


def guard_edges(time, y, yd, vdd: float) -> Edges:
    """Delay from Y to YD for each edge of YD, or zero for both where YD does not follow Y."""
    if not follows(time, y, yd, vdd, (D_RISES - EDGE, D_FALLS - EDGE, STOP)):
        return Edges(0.0, 0.0)
    fall = measure.delay(time, y, yd, vdd, False, False, D_RISES - EDGE)
    rise = measure.delay(time, y, yd, vdd, True, True, D_FALLS - EDGE)
    return Edges(rise / PS, fall / PS)


def measure_guard(simulator: Simulator, netlist: Path, cell: str, folder: Path) -> Edges:
    """Simulate one write of the bit and measure its guard delay."""
    run_deck(deck_text(simulator, netlist, cell, ["v(Q_N)", "v(xdut.yd)"]), folder, "guard")
    wave = measure.read_wrdata(folder / "guard.txt", f"{folder}/guard")
    return guard_edges(wave.time, wave["v(q_n)"], wave["v(xdut.yd)"], simulator.vdd)


def chain_nets(cell: str) -> list[str]:
    """Y, the inner chain nets and YD of a bit, in order, as the schematic names them."""
    depth = int(cell.split("_d")[1].split("_")[0])
    return ["Q_N", *(f"C{stage}" for stage in range(1, depth)), "YD"]


def with_ports(netlist: Path, cell: str, nets: list[str], folder: Path) -> Path:
    """A copy of a flat netlist whose cell also brings out the given inner nets as ports."""
    lines = netlist.read_text(errors="replace").splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            known = {word.lower() for word in words[2:]}
            lines[index] = " ".join([*words, *(net for net in nets if net.lower() not in known)])
            break
    else:
        raise RunError(f"{cell}: {netlist} has no .subckt {cell}")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.ports.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def stage_deck(simulator: Simulator, netlist: Path, cell: str, driven: str, time, volts, probes: list[str]) -> str:
    """The bit with D held low, one chain net replaying the waveform that it had in the end-to-end run."""
    ports = subckt_ports(netlist, cell)
    points = [f"{moment:.6e} {value:.6g}" for moment, value in zip(time, volts)]
    rows = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    nodes = [port if port.lower() != driven.lower() else "forced" for port in ports]
    lines = [f"* chain stage from {driven} of {cell}", *simulator.header, f".include {netlist.resolve()}",
             f"vsupply VDD 0 {simulator.vdd:g}", "vground VSS 0 0", f"vwrite W 0 {simulator.vdd:g}", "vwrite_n W_N 0 0",
             "vdata D 0 0", "vforce forced 0 pwl(", *(f"+ {row}" for row in rows), "+ )",
             f"xdut {' '.join(nodes)} {cell}",
             ".option method=gear reltol=1e-4", ".control", *simulator.control, "set wr_singlescale", "set wr_vecnames",
             "option numdgt=9", f"tran {MAX_STEP:.3e} {STOP:.3e} 0 {MAX_STEP:.3e}",
             f"wrdata stage.txt {' '.join(probes)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def probe(net: str) -> str:
    return f"v({net})" if net in ("Q_N",) else f"v(xdut.{net.lower()})"


def stage_sum(simulator: Simulator, netlist: Path, cell: str, folder: Path) -> tuple[Edges, Edges]:
    """End-to-end guard delay beside the sum of single stages, each driven alone at its measured slew."""
    nets = chain_nets(cell)
    vdd = simulator.vdd
    run_deck(deck_text(simulator, netlist, cell, [probe(net) for net in nets], "chain"), folder, "chain")
    wave = measure.read_wrdata(folder / "chain.txt", f"{folder}/chain")
    whole = guard_edges(wave.time, wave[probe("Q_N")], wave[probe("YD")], vdd)

    # Y falls at the first edge and rises at the second, and each stage inverts
    sums = {"rise": 0.0, "fall": 0.0}
    ported = with_ports(netlist, cell, nets[1:-1], folder)
    for index, (source, target) in enumerate(zip(nets, nets[1:])):
        first_rising = index % 2 == 1
        stage_folder = folder / f"stage{index + 1}"
        # the inner chain nets are ports of the copy, so they are top-level nodes there
        probes = ["v(forced)", probe(target) if target == "YD" else f"v({target})"]
        run_deck(stage_deck(simulator, ported, cell, source, wave.time, wave[probe(source)], probes), stage_folder, "stage")
        stage = measure.read_wrdata(stage_folder / "stage.txt", f"{stage_folder}/stage")
        forced, output = stage["v(forced)"], stage[probes[1]]
        first = measure.delay(stage.time, forced, output, vdd, first_rising, not first_rising, D_RISES - EDGE)
        second = measure.delay(stage.time, forced, output, vdd, not first_rising, first_rising, D_FALLS - EDGE)
        # the first edge of the write ends with YD falling, the second with YD rising
        sums["fall"] += first / PS
        sums["rise"] += second / PS
    return whole, Edges(sums["rise"], sums["fall"])
