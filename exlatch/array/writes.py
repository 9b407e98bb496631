"""Back-to-back writes at the stated setups."""

from __future__ import annotations

import argparse
import json
import math
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from exlatch.array.read_edge import SLEW_SHARE, bus_width
from exlatch.array.skew import node, stored_nodes
from exlatch.array.timing import INPUT_SLEW_NS, Q_LOAD_PF, array_table
from exlatch.characterise import measure
from exlatch.characterise.corners import Corner, CornerError, kit_root, model_lines, osdi_lines, read_corners
from exlatch.characterise.ngspice import RunError, run_text, subckt_ports
from exlatch.pending import PendingError, judged, listed_keys

PENDING_PREFIX = "writes:"

# every input moves inside the low phase, which is longer than any setup
LOW_NS = 1.1
FIRST_EDGE_NS = 1.1
SETTLE_NS = 0.6
MAX_STEP_PS = 5

# The stated setups are those of static timing with a margin, because in ngspice the extracted
# capture flip-flop lost a falling D at the kit library's setup at the typical corner. The
# least high phase is searched at those setups on a 10 ps grid, from 50 ps under the floor
# where W and W_N settle together (design review row 29) up to the ceiling, and stated with
# the same 50 ps on top.
SETUP_MARGIN_NS = 0.02
HIGH_FLOOR_NS = 0.4
HIGH_MARGIN_NS = 0.05
HIGH_CEILING_NS = 0.8
HIGH_STEP_NS = 0.01
SEARCH_POINTS = 2

# static timing's setups, and the table rows of the stated write timing
SETUPS = ("setup_we_ns", "setup_wa_ns", "setup_d_ns")
ROWS = (("setup_we", "Setup of WE to CLK rising (ns)"), ("setup_wa", "Setup of WA to CLK rising (ns)"),
        ("setup_d", "Setup of D to CLK rising (ns)"), ("high", "Least CLK high phase (ns)"))

# share of the swing within which a stored bit must end at its written level
HELD_SHARE = 0.1

# runs side by side for each array and corner, each writing its share of the pairs of words
PARTS = 2


class WritesError(ValueError):
    """A netlist, figure or waveform that cannot give the bench's verdict."""


@dataclass(frozen=True)
class Timing:
    """Setups of WE, WA and D to CLK rising and the high phase of CLK, in ns."""

    setup_we: float
    setup_wa: float
    setup_d: float
    high: float

    @property
    def period(self) -> float:
        return self.high + LOW_NS

    def at(self, high: float) -> Timing:
        return Timing(self.setup_we, self.setup_wa, self.setup_d, high)


@dataclass(frozen=True)
class Cycle:
    """One rising edge of CLK: the word written, or None with WE low, and the data."""

    word: int | None
    address: int
    data: int


def parts(words: int) -> list[tuple[int, ...]]:
    """The pairs of words of each run, split as evenly as whole pairs allow."""
    pairs = list(range(words // 2))
    count = min(PARTS, len(pairs))
    return [tuple(pairs[len(pairs) * index // count:len(pairs) * (index + 1) // count]) for index in range(count)]


def cycles(words: int, bits: int, pairs: tuple[int, ...] | None = None) -> list[Cycle]:
    """Each word of the pairs written once, right after its complement address, the data flipping each write.

    Pair n is word n and its complement, written in two cycles running, and an idle cycle with
    WE low sets the next pair's complement address, so that every write moves every address bit
    and each write after an idle cycle moves WE too. Without pairs every word is written."""
    full = words - 1
    ones = (1 << bits) - 1
    found: list[Cycle] = []
    for first in range(words // 2) if pairs is None else pairs:
        second = full ^ first
        if found:
            found.append(Cycle(None, second, found[-1].data))
        for word in (first, second):
            found.append(Cycle(word, word, 0 if found and found[-1].data else ones))
    return found


def initial(order: list[Cycle], words: int, bits: int) -> dict[int, int]:
    """Each word starts at the opposite of what it is written with, and a word not written at 0."""
    start = dict.fromkeys(range(words), 0)
    start.update({cycle.word: ((1 << bits) - 1) ^ cycle.data for cycle in order if cycle.word is not None})
    return start


def ramp_ns() -> float:
    """Rail-to-rail time of an input with the static timing's slew from 20% to 80%."""
    return INPUT_SLEW_NS / SLEW_SHARE


def edge_times(timing: Timing, count: int) -> list[float]:
    """50% crossings of each rising edge of CLK, in ns."""
    return [FIRST_EDGE_NS + index * timing.period for index in range(count)]


def levels(times: list[tuple[float, float]], vdd: float) -> str:
    """A PWL that holds each level up to the 50% crossing that leaves it."""
    ramp = ramp_ns()
    points = [f"0 {times[0][1] * vdd:g}"]
    for (_, before), (moment, after) in zip(times, times[1:]):
        if before != after:
            points += [f"{moment - ramp / 2:.7g}n {before * vdd:g}", f"{moment + ramp / 2:.7g}n {after * vdd:g}"]
    return f"pwl({' '.join(points)})"


def stop_ns(timing: Timing, order: list[Cycle]) -> float:
    return edge_times(timing, len(order))[-1] + timing.high + SETTLE_NS


def deck(netlist: Path, array: str, corner: Corner, timing: Timing, root: Path,
         pairs: tuple[int, ...] | None = None) -> str:
    """One transient that writes the pairs of words in back-to-back cycles at the stated setups."""
    ports = subckt_ports(netlist, array)
    missing = [port for port in ("CLK", "WE", "VDD", "VSS") if port not in ports]
    address, bits = bus_width(ports, "WA"), bus_width(ports, "D")
    if missing or not address or not bits or bus_width(ports, "RA") != address or bus_width(ports, "Q") != bits:
        raise WritesError(f"{netlist}: {array} lacks {', '.join(missing) or 'a matching WA, RA, D or Q bus'}")
    words = 1 << address
    order = cycles(words, bits, pairs)
    stored = stored_nodes(netlist)
    if len(stored) != words * bits:
        raise WritesError(f"{netlist}: {array} has {len(stored)} stored nodes, not {words * bits}")
    vdd = corner.vdd
    edges = edge_times(timing, len(order))

    # CLK, and each input moving its setup ahead of the edge that samples it
    clock = [(0.0, 0)]
    for edge in edges:
        clock += [(edge, 1), (edge + timing.high, 0)]
    enable = [(0.0, 0)] + [(edge - timing.setup_we, int(cycle.word is not None)) for edge, cycle in zip(edges, order)]
    enable.append((edges[-1] + timing.high + LOW_NS / 2, 0))
    start = initial(order, words, bits)

    # go straight to gmin stepping for the operating point, as the other array benches do
    lines = [f"* back-to-back writes of {array} at {corner.name}, {timing.high:.4g} ns high",
             *model_lines(corner, root), f".include {netlist.resolve()}",
             ".option klu method=gear reltol=1e-3 noopiter rshunt=1e12",
             f"vdd_supply VDD 0 {vdd:g}", "vss_supply VSS 0 0",
             f"v_clk clk 0 {levels(clock, vdd)}", f"v_we we 0 {levels(enable, vdd)}"]
    for port in ports:
        match = re.fullmatch(r"(WA|D|RA)\[(\d+)\]", port)
        if not match:
            continue
        bus, bit = match[1], int(match[2])
        if bus == "RA":
            lines.append(f"v_{node(port)} {node(port)} 0 0")
            continue
        setup = timing.setup_wa if bus == "WA" else timing.setup_d
        values = [cycle.address if bus == "WA" else cycle.data for cycle in order]
        first = order[0].address ^ (words - 1) if bus == "WA" else start[order[0].word]
        wave = [(0.0, first >> bit & 1)] + [(edge - setup, value >> bit & 1) for edge, value in zip(edges, values)]
        lines.append(f"v_{node(port)} {node(port)} 0 {levels(wave, vdd)}")
    lines.append(f"xarray {' '.join(port if port in ('VDD', 'VSS') else node(port) for port in ports)} {array}")
    lines += [f"cload_{node(port)} {node(port)} 0 {Q_LOAD_PF * 1e3:g}f" for port in ports if port.startswith("Q[")]

    # start each word at the opposite of its write
    for name in stored:
        word, bit = (int(number) for number in re.findall(r"\d+", name))
        lines.append(f".ic v(xarray.{name})={vdd * (start[word] >> bit & 1):g}")

    saves = ["v(clk)", *(f"v(xarray.{net}{word})" for word in range(words) for net in ("en", "gclk", "w")),
             *(f"v(xarray.{name})" for name in stored)]
    lines += [".control", *osdi_lines(root), "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=6", f"tran 1p {stop_ns(timing, order):.6g}n 0 {MAX_STEP_PS}p",
              f"wrdata writes.txt {' '.join(saves)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Write:
    array: str
    corner: str
    word: int
    data: int
    # bits that end away from the written level, GCLK's rise after CLK's, and W's peak, 20-80% rise
    # and width at half the swing
    lost: tuple[int, ...]
    gclk_ps: float | None
    w_peak: float
    w_edge_ps: float | None
    w_width_ns: float | None

    @property
    def key(self) -> str:
        return f"{PENDING_PREFIX}{self.array}/{self.corner}/word{self.word}"

    @property
    def text(self) -> str:
        held = f"lost bits {', '.join(map(str, self.lost))}" if self.lost else "every bit written"
        gclk = f"GCLK {self.gclk_ps:.0f} ps after CLK" if self.gclk_ps is not None else "GCLK never rises"
        edge = f"a {self.w_edge_ps:.0f} ps edge" if self.w_edge_ps is not None else "no 20-80% edge"
        width = f"{self.w_width_ns:.3f} ns wide" if self.w_width_ns is not None else "never past half the swing"
        return f"{self.key}: {self.data:#04x}, {held}; {gclk}, W peaks at {self.w_peak:.3f} V with {edge}, {width}"


def rising_after(time, values, level: float, start: float, end: float) -> float | None:
    """First rising crossing of a level between two times, or None."""
    try:
        found = measure.crossing(time, values, level, True, after=start)
    except measure.MeasureError:
        return None
    return found if found < end else None


def writes(wave: measure.Waveforms, array: str, corner: Corner, timing: Timing, words: int,
           bits: int, pairs: tuple[int, ...] | None = None) -> list[Write]:
    """Each written word's bits at the end of the run, its GCLK and its W pulse."""
    order = cycles(words, bits, pairs)
    edges = edge_times(timing, len(order))
    vdd = corner.vdd
    found = []
    for edge, cycle in zip(edges, order):
        if cycle.word is None:
            continue
        lost = []
        for bit in range(bits):
            level = cycle.data >> bit & 1
            if not measure.settled(wave[f"v(xarray.xword{cycle.word}_bit{bit}_x)"], vdd, level, HELD_SHARE):
                lost.append(bit)

        # GCLK and W of this write, from the edge up to the next one
        start, end = edge * 1e-9, (edge + timing.period) * 1e-9
        gclk = rising_after(wave.time, wave[f"v(xarray.gclk{cycle.word})"], vdd / 2, start, end)
        line = wave[f"v(xarray.w{cycle.word})"]
        window = [value for time, value in zip(wave.time, line) if start <= time < end]
        if not window:
            raise WritesError(f"{array} {corner.name} word {cycle.word}: no samples of W after {edge:.4g} ns")
        low, high = (rising_after(wave.time, line, share * vdd, start, end) for share in (0.2, 0.8))
        rise = rising_after(wave.time, line, vdd / 2, start, end)
        width = None
        if rise is not None:
            try:
                width = (measure.crossing(wave.time, line, vdd / 2, False, after=rise) - rise) * 1e9
            except measure.MeasureError:
                width = None
        found.append(Write(array, corner.name, cycle.word, cycle.data, tuple(lost),
                           None if gclk is None else (gclk - start) * 1e12, max(window),
                           None if low is None or high is None else (high - low) * 1e12, width))
    return found


def fits(timing: Timing, where: str) -> Timing:
    if not all(0 < value < LOW_NS - ramp_ns() for value in (timing.setup_we, timing.setup_wa, timing.setup_d)):
        raise WritesError(f"{where}: a setup of {timing} does not fit in the bench's {LOW_NS} ns low phase")
    if not 0 < timing.high <= HIGH_CEILING_NS + HIGH_MARGIN_NS + 1e-9:
        raise WritesError(f"{where}: a high phase of {timing.high} ns lies outside the bench's 0 to "
                          f"{HIGH_CEILING_NS + HIGH_MARGIN_NS:g} ns")
    return timing


def setups_of(figures: dict, array: str, corner: str) -> Timing:
    """Static timing's setups of an array at a corner with the margin, rounded up to 1 ps, at the ceiling."""
    try:
        values = figures[array][corner]
    except (KeyError, TypeError):
        raise WritesError(f"the static timing has no figures of {array} at {corner}") from None
    missing = [name for name in SETUPS if not isinstance(values.get(name), (int, float))]
    if missing:
        raise WritesError(f"the static timing of {array} at {corner} has no {', '.join(missing)}")
    stated = [math.ceil(round((values[name] + SETUP_MARGIN_NS) * 1e3, 6)) / 1e3 for name in SETUPS]
    return fits(Timing(*stated, HIGH_CEILING_NS), f"{array} {corner}")


def read_figures(path: Path) -> dict:
    if not path.is_file():
        raise WritesError(f"no static timing {path}; run make array-timing first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise WritesError(f"{path}: {error}") from None


# the stated write timing, a table of the user guide

def table(stated: dict[tuple[str, str], Timing], run_name: str) -> str:
    """The stated figures as an RST simple table, the arrays side by side and each corner under them."""
    arrays = list(dict.fromkeys(array for array, _ in stated))
    corners = list(dict.fromkeys(corner for _, corner in stated))
    missing = [f"{array} {corner}" for array in arrays for corner in corners if (array, corner) not in stated]
    if missing:
        raise WritesError(f"no stated write timing of {', '.join(missing)}")
    rows = [(text, [getattr(stated[array, corner], name) for array in arrays for corner in corners])
            for name, text in ROWS]
    return array_table(f".. Generated by ``python -m exlatch.array.writes --search`` from {run_name}; edit the "
                       "generator, not this file.", arrays, corners, rows)


def read_table(path: Path) -> dict[tuple[str, str], Timing]:
    """The stated write timing of each array and corner, from the guide's table."""
    if not path.is_file():
        raise WritesError(f"no stated write timing {path}")
    labels = {"Array", "Corner"} | {text for _, text in ROWS}
    rows = {}
    for line in path.read_text().splitlines():
        label = line.split("  ")[0]
        if label in labels:
            rows[label] = line[len(label):].split()
    arrays, corners = rows.get("Array", []), rows.get("Corner", [])
    if not arrays or not corners or len(corners) % len(arrays):
        raise WritesError(f"{path}: no Array and Corner rows that match")
    per_array = len(corners) // len(arrays)
    keys = [(arrays[index // per_array], corner) for index, corner in enumerate(corners)]
    values = {}
    for name, text in ROWS:
        found = rows.get(text)
        if found is None or len(found) != len(keys):
            raise WritesError(f"{path}: the row {text!r} does not give one figure for each of {len(keys)} columns")
        try:
            values[name] = [float(value) for value in found]
        except ValueError:
            raise WritesError(f"{path}: the row {text!r} holds {' '.join(found)}, not figures") from None
    return {key: fits(Timing(*(values[name][index] for name, _ in ROWS)), f"{path} {key[0]} {key[1]}")
            for index, key in enumerate(keys)}


# runs

def run_one(task: tuple) -> list[Write]:
    netlist, array, corner, timing, folder, pairs = task
    root = kit_root()
    (folder / "writes.txt").unlink(missing_ok=True)
    run_text(deck(netlist, array, corner, timing, root, pairs), folder, "writes")
    wave = measure.read_wrdata(folder / "writes.txt", f"{array} {corner.name}")
    ports = subckt_ports(netlist, array)
    return writes(wave, array, corner, timing, 1 << bus_width(ports, "WA"), bus_width(ports, "D"), pairs)


def split(task: tuple) -> list[tuple]:
    """The runs of one array and corner, one for each part, in folders of their own."""
    netlist, array, corner, timing, folder = task
    words = 1 << bus_width(subckt_ports(netlist, array), "WA")
    return [(netlist, array, corner, timing, folder / f"part{index}", pairs)
            for index, pairs in enumerate(parts(words))]


def grid(value: float) -> float:
    return round(round(value / HIGH_STEP_NS) * HIGH_STEP_NS, 6)


def probes(low: float, high: float) -> list[float]:
    """Points of the next round between a failing and a passing high phase, on the grid."""
    points = {grid(low + (high - low) * index / (SEARCH_POINTS + 1)) for index in range(1, SEARCH_POINTS + 1)}
    return sorted(point for point in points if low < point < high)


def search(tasks: list[tuple], mapper) -> dict[tuple[str, str], float]:
    """Shortest high phase on the grid at which every write holds, for each array and corner.

    Each task starts with the floor less the margin and the ceiling, and each round tries a
    few points between its last failing and passing phases, all tasks' runs side by side
    through mapper, which maps run_one over the runs as pool.map does."""
    bounds = {(array, corner.name): [grid(HIGH_FLOOR_NS - HIGH_MARGIN_NS), grid(HIGH_CEILING_NS), None]
              for _, array, corner, _, _ in tasks}
    tried = {}
    while True:
        runs = []
        for netlist, array, corner, timing, folder in tasks:
            low, high, low_holds = bounds[array, corner.name]
            if low_holds is None:
                points = [low, high]
            elif low_holds or high - low <= HIGH_STEP_NS + 1e-9:
                continue
            else:
                points = probes(low, high)
            runs += [((array, corner.name, point), run) for point in points
                     for run in split((netlist, array, corner, timing.at(point), folder / f"high_{point:.3f}"))]
        if not runs:
            break
        for key, found in zip([key for key, _ in runs], mapper(run_one, [run for _, run in runs])):
            tried[key] = tried.get(key, True) and all(not write.lost for write in found)
        for array, corner, point in dict.fromkeys(key for key, _ in runs):
            print(f"writes: {array} {corner} {point:.3f} ns high: "
                  f"{'every write holds' if tried[array, corner, point] else 'a write is lost'}", flush=True)

        # narrow each task to its least holding phase and the failing one under it
        for key, bound in bounds.items():
            if not tried[(*key, grid(HIGH_CEILING_NS))]:
                raise WritesError(f"{key[0]} {key[1]}: a write is lost at the ceiling of {HIGH_CEILING_NS} ns high")
            points = sorted(point for array, corner, point in tried if (array, corner) == key)
            bound[1] = min(point for point in points if tried[(*key, point)])
            failing = [point for point in points if point < bound[1]]
            bound[0] = max(failing) if failing else bound[1]
            bound[2] = not failing
    return {key: bound[1] for key, bound in bounds.items()}


def stated_high(least: float) -> float:
    return max(HIGH_FLOOR_NS, grid(least + HIGH_MARGIN_NS))


def spread(values: list[float | None], unit: str) -> str:
    known = [value for value in values if value is not None]
    missing = f" ({len(values) - len(known)} never)" if len(known) < len(values) else ""
    return f"{min(known):.0f} to {max(known):.0f} {unit}{missing}" if known else "never"


def verdicts(results: list[Write], listed: set[str]) -> tuple[list[str], int]:
    items = [(write.key, not write.lost, write.text) for write in results]
    return judged("writes", items, listed, ", but listed in signoff/pending")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="exlatch.array.writes", description=__doc__)
    parser.add_argument("arrays", nargs="+", help="arrays, each with build/extracted/ARRAY.spice")
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--stated", type=Path, default=Path("doc/write_timing.rst"),
                        help="the guide's table of the write timing that the runs hold to")
    parser.add_argument("--search", action="store_true",
                        help="search the least high phase at static timing's setups and write the table to --stated")
    parser.add_argument("--timing", type=Path, default=Path("build/array_timing/timing.json"),
                        help="figures of make array-timing, for --search")
    parser.add_argument("--run", help="the run that the searched table states it was generated from")
    parser.add_argument("--limits", type=Path, default=Path("signoff/exlatch.limits.toml"))
    parser.add_argument("--work", type=Path, default=Path("build/writes"))
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    arguments = parser.parse_args(argv)
    if arguments.search and not arguments.run:
        parser.error("--search needs --run to name the run the figures come from")

    try:
        corners = read_corners(arguments.limits)
        if arguments.search:
            figures = read_figures(arguments.timing)
            timings = {(array, corner.name): setups_of(figures, array, corner.name)
                       for array in arguments.arrays for corner in corners}
        else:
            listed = {key for key in listed_keys(arguments.pending, PENDING_PREFIX)
                      if key.split("/")[0].removeprefix(PENDING_PREFIX) in arguments.arrays}
            stated = read_table(arguments.stated)
            missing = [f"{array} {corner.name}" for array in arguments.arrays for corner in corners
                       if (array, corner.name) not in stated]
            if missing:
                raise WritesError(f"{arguments.stated} states no write timing of {', '.join(missing)}")
            timings = {key: stated[key] for key in stated if key[0] in arguments.arrays}
        tasks = [(arguments.extracted / f"{array}.spice", array, corner, timings[array, corner.name],
                  arguments.work / array / corner.name) for array in arguments.arrays for corner in corners]
        for netlist, array, corner, timing, _ in tasks:
            subckt_ports(netlist, array)
            print(f"writes: {array} {corner.name}: WE, WA and D set up {timing.setup_we:.3f}, {timing.setup_wa:.3f} "
                  f"and {timing.setup_d:.3f} ns, CLK low for {LOW_NS} ns", flush=True)

        # search the least high phase of each array and corner, and state it with the margin
        if arguments.search:
            with ProcessPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
                least = search(tasks, pool.map)
            stated = {key: timings[key].at(stated_high(least[key])) for key in timings}
            for (array, corner), timing in stated.items():
                print(f"writes: {array} {corner}: every write holds from {least[array, corner]:.3f} ns high, "
                      f"stated {timing.high:.3f} ns")
            arguments.stated.write_text(table(stated, arguments.run))
            print(f"writes: wrote {arguments.stated}")
            return 0

        # both runs of each array and corner at the stated figures
        with ProcessPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            runs = [run for task in tasks for run in split(task)]
            results = [write for found in pool.map(run_one, runs) for write in found]
    except (CornerError, PendingError, RunError, WritesError, measure.MeasureError) as error:
        print(f"exlatch.array.writes: {error}", file=sys.stderr)
        return 1

    # a word with a lost bit fails unless it is listed as pending, and a listed one that holds fails
    lines, failed = verdicts(results, listed)
    print("\n".join(lines))
    for _, array, corner, _, _ in tasks:
        found = [write for write in results if (write.array, write.corner) == (array, corner.name)]
        print(f"writes: {array} {corner.name}: GCLK {spread([write.gclk_ps for write in found], 'ps')} after CLK, "
              f"W rising from 20% to 80% in {spread([write.w_edge_ps for write in found], 'ps')}")
    print(f"{sum(not write.lost for write in results)} of {len(results)} writes hold, {failed} failing")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
