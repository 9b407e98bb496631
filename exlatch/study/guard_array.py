"""Guard delay of the bits inside an extracted register file."""

from __future__ import annotations

import argparse
import re
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from exlatch.array.skew import node
from exlatch.characterise import measure
from exlatch.characterise.corners import Corner, CornerError, kit_root, model_lines, osdi_lines, read_corners
from exlatch.characterise.ngspice import RunError, run_text, subckt_ports
from exlatch.pending import PendingError, judged, listed_keys

PENDING_PREFIX = "guard:"
FIGURES = ("fast_edge_ps", "slow_edge_ps")

# alternate bits, so that neighbouring data columns move the opposite way
PATTERN = 0x55

# clock in ns, and the inputs of each write move a little after the falling edge before it
FIRST_RISE_NS = 0.5
PERIOD_NS = 2.0
HIGH_NS = 1.0
RAMP_NS = 0.05
MOVE_NS = 0.25
MAX_STEP_PS = 5

# share of the supply within which Y and YD must sit at their new level before the next edge
SETTLED_SHARE = 0.1


class GuardArrayError(ValueError):
    """A netlist, waveform or limit that cannot give the guard delay in the array."""


@dataclass(frozen=True)
class Write:
    word: int
    data: int
    timed: bool


@dataclass(frozen=True)
class BitDelay:
    """The delay from Y to YD of one bit in one write, with the edge of YD."""

    word: int
    bit: int
    rising: bool
    delay_ps: float

    @property
    def label(self) -> str:
        return f"word {self.word} bit {self.bit} YD {'rising' if self.rising else 'falling'}"


@dataclass(frozen=True)
class Row:
    """A guard-delay row of the specification."""

    name: str
    depth: int
    figure: str
    low: float | None
    high: float | None
    corners: tuple[str, ...] | None

    def applies(self, corner: str) -> bool:
        return self.corners is None or corner in self.corners

    def holds(self, value: float) -> bool:
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    @property
    def bounds(self) -> str:
        return " ".join(text for text in (f"min {self.low:g}" if self.low is not None else "",
                                          f"max {self.high:g}" if self.high is not None else "") if text)


@dataclass(frozen=True)
class Verdict:
    array: str
    corner: str
    row: Row
    value: float
    worst: BitDelay

    @property
    def key(self) -> str:
        return f"{PENDING_PREFIX}{self.array}/{self.corner}/{self.row.name}"

    @property
    def holds(self) -> bool:
        return self.row.holds(self.value)


def depth_of(array: str) -> int:
    match = re.fullmatch(r"exlatch_array_d(\d+)(_\d+x\d+)?", array)
    if not match:
        raise GuardArrayError(f"{array} is not an exlatch array of a bit depth")
    return int(match[1])


def guard_rows(limits: Path, depth: int) -> list[Row]:
    """The specification's rows on the guard delay of the bit of that depth."""
    try:
        data = tomllib.loads(limits.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise GuardArrayError(f"cannot read the limits {limits}: {error}") from None
    rows = []
    for entry in data.get("spec", []):
        prefix, _, figure = str(entry.get("figure", "")).partition(".")
        if prefix != f"guard_d{depth}" or entry.get("stretch"):
            continue
        if figure not in FIGURES:
            raise GuardArrayError(f"{limits}: row {entry.get('name')} takes {entry['figure']}, "
                                  "which the bench does not give")
        if "min" not in entry and "max" not in entry:
            raise GuardArrayError(f"{limits}: row {entry.get('name')} has no limit")
        corners = entry.get("corners")
        rows.append(Row(str(entry["name"]), depth, figure, entry.get("min"), entry.get("max"),
                        tuple(corners) if corners is not None else None))
    if not rows:
        raise GuardArrayError(f"{limits} has no guard-delay row of depth {depth}")
    return rows


def writes(words: int) -> list[Write]:
    """A first write that sets the data columns, then two writes of the first and of the last word.

    The timed words start from the pattern, so each of their bits moves in both writes."""
    if words < 3:
        raise GuardArrayError(f"the bench needs at least 3 words, not {words}")
    inverse = ~PATTERN & 0xFF
    found = [Write(1, PATTERN, False)]
    for word in (0, words - 1):
        found += [Write(word, inverse, True), Write(word, PATTERN, True)]
    return found


def edge_ns(index: int) -> float:
    return FIRST_RISE_NS + index * PERIOD_NS


def inputs_move_ns(index: int) -> float:
    """The moment at which the inputs of a write take their values, in the low phase before its edge."""
    return edge_ns(index - 1) + HIGH_NS + MOVE_NS


def settled_ns(index: int) -> float:
    """The moment by which a write must have settled, just before the next edge."""
    return edge_ns(index + 1) - RAMP_NS


def stop_ns(count: int) -> float:
    return edge_ns(count)


def steps(values: list[int], vdd: float) -> str:
    """A waveform that takes each write's value in the low phase before its edge."""
    points = [f"0 {values[0] * vdd:g}"]
    for index in range(1, len(values)):
        start = inputs_move_ns(index)
        points += [f"{start:.4f}n {values[index - 1] * vdd:g}", f"{start + RAMP_NS:.4f}n {values[index] * vdd:g}"]
    return f"pwl({' '.join(points)})"


def timed_words(plan: list[Write]) -> list[int]:
    return sorted({write.word for write in plan if write.timed})


def deck(netlist: Path, array: str, corner: Corner, plan: list[Write], root: Path) -> str:
    """One transient of every write in the plan."""
    ports = subckt_ports(netlist, array)
    vdd = corner.vdd
    missing = [port for port in ("CLK", "WE", "VDD", "VSS") if port not in ports]
    if missing:
        raise GuardArrayError(f"{netlist}: {array} has no {' or '.join(missing)} port")
    bits = sum(bool(re.fullmatch(r"D\[\d+\]", port)) for port in ports)
    if not bits or not any(port.startswith("WA[") for port in ports):
        raise GuardArrayError(f"{netlist}: {array} has no D or WA port")

    clock = ["0 0"]
    for index in range(len(plan)):
        rise = edge_ns(index) - RAMP_NS / 2
        fall = rise + HIGH_NS
        clock += [f"{rise:.4f}n 0", f"{rise + RAMP_NS:.4f}n {vdd:g}", f"{fall:.4f}n {vdd:g}",
                  f"{fall + RAMP_NS:.4f}n 0"]
    lines = [f"* guard delay in {array} at {corner.name}", *model_lines(corner, root),
             f".include {netlist.resolve()}", ".option klu method=gear reltol=1e-3 rshunt=1e12 noopiter",
             f"vdd_supply VDD 0 {vdd:g}", "vss_supply VSS 0 0", f"v_clk clk 0 pwl({' '.join(clock)})",
             f"v_we we 0 {vdd:g}"]

    # address and data of each write; reads held at word 0
    for port in ports:
        match = re.fullmatch(r"(WA|D|RA)\[(\d+)\]", port)
        if not match:
            continue
        bus, bit = match[1], int(match[2])
        if bus == "RA":
            lines.append(f"v_{node(port)} {node(port)} 0 0")
            continue
        values = [(write.word if bus == "WA" else write.data) >> bit & 1 for write in plan]
        lines.append(f"v_{node(port)} {node(port)} 0 {steps(values, vdd)}")
    lines.append(f"xarray {' '.join(port if port in ('VDD', 'VSS') else node(port) for port in ports)} {array}")

    # timed words start from the pattern and every other word from 0, as in the skew bench
    stored = sorted(set(re.findall(r"\b(xword(\d+)_bit(\d+)_x)\b", netlist.read_text(errors="replace"))))
    words = timed_words(plan)
    for word in words:
        if not any(int(found) == word for _, found, _ in stored):
            raise GuardArrayError(f"{netlist}: {array} has no bits of word {word}")
    lines += [f".ic v(xarray.{name})={(PATTERN >> int(bit) & 1) * vdd if int(word) in words else 0:g}"
              for name, word, bit in stored]

    saves = " ".join([*(f"v({net})" for word in words for bit in range(bits) for net in nets(word, bit)),
                      *(f"v({column(bit)})" for bit in range(bits))])
    lines += [".control", *osdi_lines(root), "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=9", f"tran 1p {stop_ns(len(plan)):.4f}n 0 {MAX_STEP_PS}p", f"wrdata guard.txt {saves}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def column(bit: int) -> str:
    """The data column that the bits of one bit position share."""
    return f"xarray.data{bit}"


def nets(word: int, bit: int) -> tuple[str, str]:
    """Y (the bit's Q_N net) and YD of one bit, as the flat extraction names them."""
    return f"xarray.stored_n{word}_{bit}", f"xarray.xword{word}_bit{bit}_yd"


def bit_delays(wave: measure.Waveforms, plan: list[Write], bits: int, vdd: float) -> list[BitDelay]:
    """Y to YD of every bit of every timed write, each of which must settle before the next edge."""
    found = []
    for index, write in enumerate(plan):
        if not write.timed:
            continue
        start = edge_ns(index) * 1e-9
        end = settled_ns(index) * 1e-9
        for bit in range(bits):
            y_name, yd_name = (f"v({net})" for net in nets(write.word, bit))
            y, yd = wave[y_name], wave[yd_name]
            rising = not write.data >> bit & 1
            text = f"word {write.word} bit {bit} in write {index}"
            for name, values in (("Y", y), ("YD", yd)):
                level = measure.value_at(wave.time, values, end)
                if abs(level - rising * vdd) > SETTLED_SHARE * vdd:
                    raise GuardArrayError(f"{text}: {name} is at {level:.3f} V before the next edge, not "
                                          f"{rising * vdd:g} V")
            try:
                delay = measure.delay(wave.time, y, yd, vdd, rising, rising, start)
            except measure.MeasureError as error:
                raise GuardArrayError(f"{text}: {error}") from None
            found.append(BitDelay(write.word, bit, rising, delay * 1e12))
    return found


def figure(delays: list[BitDelay], name: str) -> tuple[float, BitDelay]:
    """The array's figure: the least faster edge or the greatest slower edge of any bit, and where it is."""
    if not delays:
        raise GuardArrayError("no bit delay to judge")
    if name == "fast_edge_ps":
        worst = min(delays, key=lambda entry: entry.delay_ps)
    elif name == "slow_edge_ps":
        worst = max(delays, key=lambda entry: entry.delay_ps)
    else:
        raise GuardArrayError(f"no figure {name}")
    return worst.delay_ps, worst


def judge(array: str, corner: str, rows: list[Row], delays: list[BitDelay]) -> list[Verdict]:
    found = []
    for row in rows:
        if row.applies(corner):
            value, worst = figure(delays, row.figure)
            found.append(Verdict(array, corner, row, value, worst))
    return found


def verdicts(results: list[Verdict], listed: set[str]) -> tuple[list[str], int]:
    items = [(result.key, result.holds, f"{result.key}: {result.value:.1f} ps at {result.worst.label} "
                                        f"({result.row.figure} {result.row.bounds})") for result in results]
    return judged("guard", items, listed, " holds but is listed in signoff/pending")


def run_one(task: tuple) -> list[BitDelay]:
    netlist, array, corner, words, folder = task
    plan = writes(words)
    run_text(deck(netlist, array, corner, plan, kit_root()), folder, "guard")
    wave = measure.read_wrdata(folder / "guard.txt", f"{array} {corner.name}")
    bits = sum(bool(re.fullmatch(r"D\[\d+\]", port)) for port in subckt_ports(netlist, array))
    return bit_delays(wave, plan, bits, corner.vdd)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="exlatch.study.guard_array", description=__doc__)
    parser.add_argument("arrays", nargs="+", help="arrays, each with build/extracted/ARRAY.spice")
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--limits", type=Path, default=Path("signoff/exlatch.limits.toml"))
    parser.add_argument("--words", type=int, default=8, help="words of each array")
    parser.add_argument("--work", type=Path, default=Path("build/guard_array"))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    arguments = parser.parse_args(argv)

    # one ngspice run for each array and corner
    try:
        listed = {key for key in listed_keys(arguments.pending, PENDING_PREFIX)
                  if key.removeprefix(PENDING_PREFIX).split("/")[0] in arguments.arrays}
        corners = read_corners(arguments.limits)
        rows = {array: guard_rows(arguments.limits, depth_of(array)) for array in arguments.arrays}
        tasks = [(arguments.extracted / f"{array}.spice", array, corner, arguments.words,
                  arguments.work / array / corner.name) for array in arguments.arrays for corner in corners]
        for netlist, array, *_ in tasks:
            subckt_ports(netlist, array)
        print(f"guard: {len(tasks)} runs of {stop_ns(len(writes(arguments.words))):g} ns", flush=True)
        with ProcessPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            delays = list(pool.map(run_one, tasks))
    except (CornerError, PendingError, RunError, GuardArrayError, measure.MeasureError) as error:
        print(f"exlatch.study.guard_array: {error}", file=sys.stderr)
        return 1

    results = []
    for (_, array, corner, *_), found in zip(tasks, delays):
        print(f"guard: {array} {corner.name}: {len(found)} edges, {min(entry.delay_ps for entry in found):.1f} "
              f"to {max(entry.delay_ps for entry in found):.1f} ps")
        results += judge(array, corner.name, rows[array], found)
    lines, failed = verdicts(results, listed)
    print("\n".join(lines))
    print(f"{sum(result.holds for result in results)} of {len(results)} rows hold, {failed} failing")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
