"""Read access from one RA edge."""

from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from exlatch.array.register_file import PATTERNS
from exlatch.array.skew import node, stored_nodes
from exlatch.array.timing import INPUT_SLEW_NS, Q_LOAD_PF
from exlatch.characterise import measure
from exlatch.characterise.corners import Corner, CornerError, corner_named, kit_root, model_lines, osdi_lines
from exlatch.characterise.ngspice import RunError, run_text, subckt_ports

# Q load and RA slew of the static timing. The slew is taken between 20% and 80% of the swing,
# as the Liberty measures it, so the ramp runs rail to rail in 1/0.6 of it.
Q_LOAD_FF = Q_LOAD_PF * 1e3
RA_SLEW_PS = INPUT_SLEW_NS * 1e3
SLEW_SHARE = 0.6

# writes of the word read before the edge and of the word read after it, in ns
CLOCK_RAMP_NS = 0.05
WRITES_NS = ((0.2, 0.7), (1.3, 1.8))
ADDRESS_CHANGE_NS = 0.8
WRITE_END_NS = 1.9
EDGE_NS = 2.2
STOP_NS = 3.4
MAX_STEP_PS = 5

# share of the swing within which Q must sit at its level before the edge and at the end
SETTLED_SHARE = 0.1


class ReadEdgeError(ValueError):
    """A waveform or netlist that cannot give the read delays."""


@dataclass(frozen=True)
class Read:
    """What the run reads: the RA bit that moves, its edge, and the two words with their data."""

    address_bit: int = 0
    rising: bool = True
    data: tuple[int, int] = (PATTERNS[0], PATTERNS[1])

    @property
    def edge(self) -> str:
        return "rise" if self.rising else "fall"

    @property
    def words(self) -> tuple[int, int]:
        """The word read before the edge, then the word read after it."""
        other = 1 << self.address_bit
        return (0, other) if self.rising else (other, 0)


@dataclass(frozen=True)
class QEdge:
    bit: int
    edge: str
    delay_ps: float

    @property
    def pin(self) -> str:
        return f"Q[{self.bit}]"


@dataclass(frozen=True)
class ReadDelays:
    array: str
    corner: str
    read: Read
    load_ff: float
    slew_ps: float
    edges: list[QEdge]
    # 50% crossings of the read-enable lines of the two words, after RA's
    disable_ps: float
    enable_ps: float


def bus_width(ports: list[str], name: str) -> int:
    return sum(bool(re.fullmatch(rf"{name}\[\d+\]", port)) for port in ports)


def saves(read: Read, bits: int) -> list[str]:
    before, after = read.words
    return [f"v({node(f'RA[{read.address_bit}]')})", *(f"v(q_{bit})" for bit in range(bits)),
            f"v(xarray.oe{before})", f"v(xarray.oe{after})"]


def step(start_ns: float, first: float, second: float) -> str:
    """A PWL that moves from one level to another at a time."""
    if first == second:
        return f"{first:g}"
    return f"pwl(0 {first:g} {start_ns:.6g}n {first:g} {start_ns + CLOCK_RAMP_NS:.6g}n {second:g})"


def deck(netlist: Path, array: str, corner: Corner, root: Path, read: Read = Read(),
         load_ff: float = Q_LOAD_FF, slew_ps: float = RA_SLEW_PS) -> str:
    """One transient that writes two words and then moves one RA bit from the first to the second."""
    ports = subckt_ports(netlist, array)
    missing = [port for port in ("CLK", "WE", "VDD", "VSS") if port not in ports]
    width, bits = bus_width(ports, "RA"), bus_width(ports, "Q")
    if missing or not width or not bits or bus_width(ports, "WA") != width or bus_width(ports, "D") != bits:
        raise ReadEdgeError(f"{netlist}: {array} lacks {', '.join(missing) or 'a matching WA, RA, D or Q bus'}")
    if not 0 <= read.address_bit < width:
        raise ReadEdgeError(f"{array} has no RA[{read.address_bit}]")
    if any(value >> bits for value in read.data) or read.data[0] == read.data[1]:
        raise ReadEdgeError(f"{array}: the two words need different data of {bits} bits, not "
                            f"{read.data[0]:#x} and {read.data[1]:#x}")

    vdd = corner.vdd
    clock = ["0 0"]
    for rise, fall in WRITES_NS:
        clock += [f"{rise:.6g}n 0", f"{rise + CLOCK_RAMP_NS:.6g}n {vdd:g}", f"{fall:.6g}n {vdd:g}",
                  f"{fall + CLOCK_RAMP_NS:.6g}n 0"]
    # go straight to gmin stepping for the operating point, because the plain Newton start does
    # not converge on the array and with some input levels stops on a singular matrix first
    lines = [f"* read access of {array} at {corner.name}, RA[{read.address_bit}] {read.edge}",
             *model_lines(corner, root), f".include {netlist.resolve()}",
             ".option klu method=gear reltol=1e-3 noopiter",
             f"vdd_supply VDD 0 {vdd:g}", "vss_supply VSS 0 0", f"v_clk clk 0 pwl({' '.join(clock)})",
             f"v_we we 0 {step(WRITE_END_NS, vdd, 0)}"]

    # drive the address and data of the first word, then the second's, and move one RA bit
    for port in ports:
        match = re.fullmatch(r"(WA|D|RA)\[(\d+)\]", port)
        if not match:
            continue
        bus, bit = match[1], int(match[2])
        if bus != "RA":
            first, second = (vdd * (value >> bit & 1) for value in (read.words if bus == "WA" else read.data))
            lines.append(f"v_{node(port)} {node(port)} 0 {step(ADDRESS_CHANGE_NS, first, second)}")
        elif bit != read.address_bit:
            lines.append(f"v_{node(port)} {node(port)} 0 0")
        else:
            start, end = (0, vdd) if read.rising else (vdd, 0)
            lines.append(f"v_{node(port)} {node(port)} 0 pwl(0 {start:g} {EDGE_NS:.6g}n {start:g} "
                         f"{EDGE_NS + slew_ps / SLEW_SHARE / 1e3:.6g}n {end:g})")
    lines.append(f"xarray {' '.join(port if port in ('VDD', 'VSS') else node(port) for port in ports)} {array}")
    lines += [f"cload_{node(port)} {node(port)} 0 {load_ff:g}f" for port in ports if port.startswith("Q[")]

    # hold every bit's storage node low through the operating point. A .nodeset left a third of
    # them high in some runs, and the words not read move Q's edges by tens of ps, because the
    # stored bit of each disabled read driver connects Q to one of the driver's inner nodes.
    stored = stored_nodes(netlist)
    lines += [f".ic v(xarray.{name})=0" for name in stored]

    lines += [".control", *osdi_lines(root), "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=9", f"tran 1p {STOP_NS}n 0 {MAX_STEP_PS}p",
              f"wrdata read.txt {' '.join(saves(read, bits))}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def level_name(level: int) -> str:
    return "high" if level else "low"


def delays(wave: measure.Waveforms, array: str, corner: Corner, read: Read, bits: int,
           load_ff: float = Q_LOAD_FF, slew_ps: float = RA_SLEW_PS) -> ReadDelays:
    """Delay from RA's 50% crossing to the last 50% crossing of each Q bit that changes."""
    vdd, half = corner.vdd, corner.vdd / 2
    run = f"{array} {corner.name} RA[{read.address_bit}] {read.edge}"
    try:
        start = measure.crossing(wave.time, wave[f"v({node(f'RA[{read.address_bit}]')})"], half, read.rising)
    except measure.MeasureError as error:
        raise ReadEdgeError(f"{run}: RA[{read.address_bit}] {error}") from None

    # check that every Q bit holds the first word up to the edge and the second at the end
    edges = []
    for bit in range(bits):
        values = wave[f"v(q_{bit})"]
        old, new = (value >> bit & 1 for value in read.data)
        held = measure.value_at(wave.time, values, start)
        if abs(held - old * vdd) > SETTLED_SHARE * vdd:
            raise ReadEdgeError(f"{run}: Q[{bit}] is at {held:.3f} V at the edge, not {level_name(old)}; "
                                f"word {read.words[0]} was not written or not read")
        if old != new:
            try:
                arrives = measure.crossing(wave.time, values, half, bool(new), after=start, last=True)
            except measure.MeasureError as error:
                raise ReadEdgeError(f"{run}: Q[{bit}] {error}") from None
            edges.append(QEdge(bit, "rise" if new else "fall", (arrives - start) * 1e12))
        if not measure.settled(values, vdd, new, SETTLED_SHARE):
            raise ReadEdgeError(f"{run}: Q[{bit}] ends at {values[-1]:.3f} V, not {level_name(new)}")

    # time the read-enable lines of the word left and of the word taken
    before, after = read.words
    try:
        disable = measure.crossing(wave.time, wave[f"v(xarray.oe{before})"], half, False, after=start) - start
        enable = measure.crossing(wave.time, wave[f"v(xarray.oe{after})"], half, True, after=start) - start
    except measure.MeasureError as error:
        raise ReadEdgeError(f"{run}: read enable {error}") from None
    return ReadDelays(array, corner.name, read, load_ff, slew_ps, edges, disable * 1e12, enable * 1e12)


def run_edge(netlist: Path, array: str, corner: Corner, folder: Path, read: Read = Read(),
             load_ff: float = Q_LOAD_FF, slew_ps: float = RA_SLEW_PS) -> ReadDelays:
    """Run the transient in its own folder and measure it."""
    root = kit_root()
    text = deck(netlist, array, corner, root, read, load_ff, slew_ps)
    (folder / "read.txt").unlink(missing_ok=True)
    run_text(text, folder, "read")
    wave = measure.read_wrdata(folder / "read.txt", f"{array} {corner.name}")
    return delays(wave, array, corner, read, bus_width(subckt_ports(netlist, array), "Q"), load_ff, slew_ps)


def report(found: ReadDelays) -> list[str]:
    read = found.read
    lines = [f"{found.array} {found.corner}: RA[{read.address_bit}] {read.edge} ({found.slew_ps:g} ps slew), "
             f"word {read.words[0]} ({read.data[0]:#04x}) to word {read.words[1]} ({read.data[1]:#04x}), "
             f"{found.load_ff:g} fF on each Q",
             f"  oe{read.words[0]} falls {found.disable_ps:.1f} ps, oe{read.words[1]} rises {found.enable_ps:.1f} ps "
             f"after RA"]
    lines += [f"  {edge.pin:5} {edge.edge:4} {edge.delay_ps:7.1f} ps" for edge in found.edges]
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="exlatch.array.read_edge", description=__doc__)
    parser.add_argument("array", help="array with build/extracted/ARRAY.spice")
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--bit", type=int, default=0, help="RA bit that moves")
    parser.add_argument("--fall", action="store_true", help="move the RA bit from 1 to 0")
    parser.add_argument("--load", type=float, default=Q_LOAD_FF, help="load on each Q, in fF")
    parser.add_argument("--slew", type=float, default=RA_SLEW_PS, help="RA slew from 20%% to 80%%, in ps")
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--limits", type=Path, default=Path("signoff/exlatch.limits.toml"))
    parser.add_argument("--work", type=Path, default=Path("build/read_edge"))
    arguments = parser.parse_args(argv)

    try:
        corner = corner_named(arguments.limits, arguments.corner)
        read = Read(arguments.bit, not arguments.fall)
        folder = arguments.work / arguments.array / arguments.corner
        print(f"read_edge: running {folder}", flush=True)
        found = run_edge(arguments.extracted / f"{arguments.array}.spice", arguments.array,
                         corner, folder, read, arguments.load, arguments.slew)
    except (CornerError, RunError, ReadEdgeError, measure.MeasureError) as error:
        print(f"exlatch.array.read_edge: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(found)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
