"""Array strike: one strike in the periphery of a word slice, beside the bit."""

from __future__ import annotations

import math
import os
import re
import time as clock
from collections import defaultdict
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from exlatch.characterise import measure
from exlatch.characterise.ngspice import RunError
from exlatch.characterise.ngspice import run_text as run_deck
from exlatch.study import qcrit
from exlatch.study.guard import Simulator

PS, NS, FC, FF = 1e-12, 1e-9, 1e-15, 1e-15

# clock of the slice: one write phase, and the word read at the next rising edge
CLOCK_RISES = 0.5 * NS
HIGH_PHASE = 1.0 * NS
PERIOD = 2.0 * NS
CLOCK_EDGE = 50 * PS
STOP = CLOCK_RISES + PERIOD
MAX_STEP = 10 * PS

# strike times: a sweep before the edge up to the opening of W, then early and late in the high phase
WINDOW_BEFORE = 0.3 * NS
WINDOW_STEP = 20 * PS
EARLY_AFTER_OPENING = 0.1 * NS
LATE_BEFORE_CLOSING = 0.3 * NS

# the word rows hold 8 bits, of which the slice simulates two and loads the lines with the rest
BITS = 8
SIMULATED = 2
WORDS = ("unaddressed", "addressed")
ESTIMATE_FC = 15.0

# charge into one line pin while W opens, for the bits that the slice does not simulate
LOAD_START = 0.2 * NS
LOAD_STOP = 1.0 * NS


class StrikeError(RuntimeError):
    """A slice, run or search that gave no figure."""


@dataclass(frozen=True)
class Kind:
    """The cells of one word row and the slice nets that their pins join."""

    gate: tuple
    driver: tuple
    bit: tuple
    read: tuple
    output: str
    inverting: bool
    bit_nodes: tuple
    latch_nodes: tuple
    lines: tuple
    stored: str
    # inner storage nodes set at the start beside the output, each with whether it holds the bit's value
    held: tuple = ()


DECODER = ("sg13g2_nor4_1", {"A": "a0", "B": "a1", "C": "a2", "D": "a3", "Y": "en"})


def kind_of(array: str) -> Kind:
    """The word row of a released array or of the kit-cell array."""
    if array == "exlatch_array_kit":
        return Kind(("sg13g2_lgcp_1", {"CLK": "clk", "GATE": "en", "GCLK": "gclk"}),
                    ("sg13g2_buf_2", {"A": "gclk", "X": "w"}),
                    ("sg13g2_dlhq_1", {"D": "d", "GATE": "w", "Q": "q"}),
                    ("sg13g2_ebufn_2", {"A": "q", "TE_B": "VDD", "Z": "z"}),
                    "Q", False, ("qint", "qint_b"), ("net1", "int_gate"), ("w",), "stored",
                    (("qint", True), ("qint_b", False)))
    match = re.fullmatch(r"exlatch_array_d(\d+)", array)
    if not match:
        raise StrikeError(f"no word row is known for {array}")
    return Kind(("exl_wcgate_1", {"CLK": "clk", "EN": "en", "GCLK": "gclk"}),
                ("exl_wldrv_1", {"A": "gclk", "W": "w", "W_N": "w_n"}),
                (f"exl_gglatch_d{match[1]}_1", {"D": "d", "W": "w", "W_N": "w_n", "Q_N": "q"}),
                ("exl_rdrv_1", {"A": "q", "OE": "VSS", "OE_N": "VDD", "Z": "z"}),
                "Q_N", True, ("x",), ("m", "m_n"), ("w", "w_n"), "stored_n")


def cells_of(kind: Kind) -> list[str]:
    return [kind.gate[0], kind.driver[0], kind.bit[0], kind.read[0], DECODER[0]]


# netlist blocks and their capacitance

def subckt_lines(netlist: Path, cell: str) -> list[str]:
    """The lines of one .subckt block, from .subckt to .ends."""
    if not netlist.is_file():
        raise StrikeError(f"{cell}: no extracted netlist {netlist}")
    lines, inside = [], False
    for line in netlist.read_text(errors="replace").splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        if inside:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                return lines
    if inside:
        raise StrikeError(f"{cell}: {netlist} ends inside its .subckt")
    raise StrikeError(f"{cell}: {netlist} has no .subckt {cell}")


def net_capacitance(lines: list[str], where: str) -> dict[str, float]:
    """Total capacitance on each net of a block, a coupling capacitor counted on both of its nets."""
    total: dict[str, float] = defaultdict(float)
    for line in lines[1:]:
        words = line.split()
        if not words or words[0][0].lower() != "c":
            continue
        try:
            value = spice_number(words[3])
        except (IndexError, ValueError):
            raise StrikeError(f"{where}: cannot read the capacitor {line.strip()[:60]}") from None
        for net in words[1:3]:
            total[net.lower()] += value
    return total


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text: str) -> float:
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.lower())
    if not match:
        raise ValueError(text)
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def inner_nets(lines: list[str], ports: list[str]) -> list[str]:
    """Nets of a flat block that are not its ports, in a fixed order."""
    nets = set()
    for line in lines[1:]:
        words = line.split()
        if not words or words[0].lower() == ".ends":
            continue
        if words[0][0].lower() == "x":
            nets.update(words[1:5])
        elif words[0][0].lower() in "cr":
            nets.update(words[1:3])
    known = {port.lower() for port in ports} | {"0"}
    return sorted({net.lower() for net in nets if "=" not in net} - known)


# the slice

@dataclass
class Slice:
    """A word slice of one array: its netlist, the nets that can be struck, and the wiring it carries."""

    array: str
    kind: Kind
    library: Path
    instances: list[str]
    struck: dict[str, str]
    bit_nodes: dict[str, tuple]
    wire_word: int
    wire_ff: dict[str, float]
    load_ff: dict[str, float]
    vdd: float

    def node(self, name: str) -> str:
        if name not in self.struck:
            raise StrikeError(f"the slice of {self.array} has no node {name}; it has {', '.join(self.struck)}")
        return self.struck[name]


def instance_line(name: str, cell: str, ports: list[str], pins: dict[str, str], inner: list[str], prefix: str) -> str:
    missing = [pin for pin in pins if pin not in ports]
    if missing:
        raise StrikeError(f"{cell} has no pin {', '.join(missing)}; its ports are {' '.join(ports)}")
    nodes = [pins.get(port, port) for port in ports] + [f"{prefix}_{net}" for net in inner]
    unknown = [port for port, node in zip(ports, nodes) if node == port and port not in ("VDD", "VSS")]
    if unknown:
        raise StrikeError(f"{cell}: the slice joins no net to {', '.join(unknown)}")
    return f"{name} {' '.join(nodes)} {cell}_slice"


def build_slice(array: str, netlists: dict[str, Path], simulator: Simulator, folder: Path,
                loads: dict[str, float] | None = None) -> Slice:
    """Write the slice's cell library, each cell with its inner nets as ports, and its instance lines."""
    kind = kind_of(array)
    blocks = {cell: subckt_lines(netlists[cell], cell) for cell in cells_of(kind)}
    library, instances, struck, bit_nodes = [], [], {}, {}
    ports = {}
    for cell, lines in blocks.items():
        ports[cell] = lines[0].split()[2:]
        inner = inner_nets(lines, ports[cell])
        library += [f".subckt {cell}_slice {' '.join(ports[cell] + inner)}", *lines[1:-1], f".ends {cell}_slice", ""]
        ports[cell] = (ports[cell], inner)

    # periphery: decoder, clock gate, word-line driver
    for name, (cell, pins) in (("decoder", DECODER), ("gate", kind.gate), ("driver", kind.driver)):
        outer, inner = ports[cell]
        instances.append(instance_line(f"x{name}", cell, outer, pins, inner, name))
        if name != "decoder":
            struck.update({f"{name}_{net}": f"{name}_{net}" for net in inner})
    struck.update({net: net for net in ("gclk", *kind.lines, "en")})

    # two bits, each with its read driver held off
    for bit in range(SIMULATED):
        cell, pins = kind.bit
        outer, inner = ports[cell]
        renamed = {pin: f"{net}{bit}" if net in ("d", "q") else net for pin, net in pins.items()}
        instances.append(instance_line(f"xbit{bit}", cell, outer, renamed, inner, f"bit{bit}"))
        missing = [node for node in kind.bit_nodes if node not in inner]
        if missing:
            raise StrikeError(f"{cell} has no inner net {', '.join(missing)}")
        bit_nodes[f"bit{bit}"] = tuple(f"bit{bit}_{node}" for node in kind.bit_nodes)
        cell, pins = kind.read
        outer, inner = ports[cell]
        renamed = {pin: f"{net}{bit}" if net in ("q", "z") else net for pin, net in pins.items()}
        instances.append(instance_line(f"xread{bit}", cell, outer, renamed, inner, f"read{bit}"))
    for name in ("m", "m_n", "net1", "int_gate"):
        if name in kind.latch_nodes and f"gate_{name}" not in struck:
            raise StrikeError(f"{kind.gate[0]} has no latch node {name}")

    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "slice_cells.spice"
    path.write_text(f"* cells of the word slice of {array}, each with its inner nets as ports\n" + "\n".join(library) + "\n")
    found = Slice(array, kind, path, instances, struck, bit_nodes, -1, {}, {}, simulator.vdd)
    found.wire_word, found.wire_ff = wiring(array, netlists[array], kind, blocks)
    found.load_ff = loads if loads is not None else pin_loads(found, simulator, folder / "load")
    return found


def wiring(array: str, netlist: Path, kind: Kind, blocks: dict[str, list[str]]) -> tuple[int, dict[str, float]]:
    """Wire capacitance of the word whose write lines carry the least, from the routed array's extraction.

    The extraction of a net spans the pins of the cells on it, so the capacitance of those pins in
    each cell's own extraction is taken off, for every bit of the word.
    """
    lines = subckt_lines(netlist, array)
    total = net_capacitance(lines, str(netlist))
    cells = {cell: net_capacitance(block, cell) for cell, block in blocks.items()}
    on_net = defaultdict(list)
    for cell, pins in (DECODER, kind.gate, kind.driver, kind.bit, kind.read):
        for pin, net in pins.items():
            if net in kind.lines:
                on_net[net].append((cell, pin, BITS if cell == kind.bit[0] else 1))
            elif net in ("en", "gclk"):
                on_net[net].append((cell, pin, 1))
            elif net == "q":
                for bit in range(SIMULATED):
                    on_net[f"q{bit}"].append((cell, pin, 1))

    words = sorted({int(match[1]) for match in (re.fullmatch(r"w(\d+)", net) for net in total) if match})
    if not words:
        raise StrikeError(f"{netlist}: {array} has no write line w0")
    found = {}
    for word in words:
        wire = {}
        for net, pins in on_net.items():
            name = f"{kind.stored}{word}_{net[1:]}" if net[0] == "q" else f"{net}{word}"
            if name not in total:
                raise StrikeError(f"{netlist}: {array} has no net {name}")
            wire[net] = total[name] - sum(cells[cell].get(pin.lower(), 0.0) * count for cell, pin, count in pins)
            if wire[net] < 0:
                raise StrikeError(f"{netlist}: net {name} carries {total[name] / FF:.3f} fF, less than the "
                                  f"{(total[name] - wire[net]) / FF:.3f} fF of the cell pins on it")
        found[word] = wire
    word = min(words, key=lambda index: (sum(found[index][net] for net in kind.lines), index))
    return word, {net: value / FF for net, value in found[word].items()}


def load_deck(simulator: Simulator, library: Path, kind: Kind, instance: str) -> str:
    """One bit that holds 0 while its write lines open on a D of 1, each line from its own source."""
    vdd = simulator.vdd
    rises = f"pwl(0 0 {LOAD_START:.4e} 0 {LOAD_START + CLOCK_EDGE:.4e} {vdd:g})"
    falls = f"pwl(0 {vdd:g} {LOAD_START:.4e} {vdd:g} {LOAD_START + CLOCK_EDGE:.4e} 0)"
    lines = [f"* charge into the write lines of one {kind.bit[0]} as they open", *simulator.header,
             f".include {library.resolve()}", f"vsupply VDD 0 {vdd:g}", "vground VSS 0 0", f"vd d0 0 {vdd:g}",
             f"vw w 0 {rises}", instance, "vz z0 0 0"]
    if "w_n" in kind.lines:
        lines.append(f"vw_n w_n 0 {falls}")
    lines += [initial(kind, 0, 0, vdd), ".option method=gear reltol=1e-4", ".control", *simulator.control,
              "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"tran {MAX_STEP / 10:.3e} {LOAD_STOP:.3e} 0 {MAX_STEP / 10:.3e}",
              f"wrdata load.txt {' '.join(f'i(v{line})' for line in kind.lines)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pin_loads(found: Slice, simulator: Simulator, folder: Path) -> dict[str, float]:
    """Charge that each write line of one extracted bit draws as it opens, over the swing, in fF."""
    bit = next(line for line in found.instances if line.startswith("xbit0 "))
    read = next(line for line in found.instances if line.startswith("xread0 "))
    run_deck(load_deck(simulator, found.library, found.kind, f"{bit}\n{read}"), folder, "load")
    wave = measure.read_wrdata(folder / "load.txt", f"{folder}/load")
    return {line: abs(measure.integral(wave.time, wave[f"i(v{line})"], 0.0, LOAD_STOP)) / simulator.vdd / FF
            for line in found.kind.lines}


# the deck of one run

@dataclass(frozen=True)
class Hit:
    """One strike: where, when, which way and how much."""

    node: str
    start: float
    push_down: bool
    charge_fc: float


def decoder_levels(word: str) -> dict[str, int]:
    """Decoder inputs: all low in the addressed word, one address literal high in the other."""
    if word not in WORDS:
        raise StrikeError(f"no word {word}; the slice has {' and '.join(WORDS)}")
    return {"a0": 0, "a1": int(word == "unaddressed"), "a2": 0, "a3": 0}


def stored(bit: int) -> int:
    """The value each simulated bit holds before the strike; D is its complement."""
    return bit % 2


def expected(word: str, bit: int) -> int:
    return 1 - stored(bit) if word == "addressed" else stored(bit)


def output_level(kind: Kind, value: int) -> int:
    return 1 - value if kind.inverting else value


def initial(kind: Kind, bit: int, value: int, vdd: float) -> str:
    """The .ic line that starts one simulated bit at a value: its output, and any inner storage node."""
    levels = [(f"q{bit}", output_level(kind, value))]
    levels += [(f"bit{bit}_{node}", value if same else 1 - value) for node, same in kind.held]
    return ".ic " + " ".join(f"v({node})={level * vdd:g}" for node, level in levels)


def deck_text(found: Slice, simulator: Simulator, word: str, hit: Hit | None, probes: list[str]) -> str:
    vdd = simulator.vdd
    rise, fall = CLOCK_RISES, CLOCK_RISES + HIGH_PHASE
    half = CLOCK_EDGE / 2
    clock_points = [(0, 0), (rise - half, 0), (rise + half, 1), (fall - half, 1), (fall + half, 0)]
    title = f"* word slice of {found.array}, {word} word" + (
        f", {hit.charge_fc:g} fC on {hit.node} at {hit.start / NS:.3f} ns" if hit else ", no strike")
    lines = [title, *simulator.header, f".include {found.library.resolve()}", f"vsupply VDD 0 {vdd:g}",
             "vground VSS 0 0", f"vclk clk 0 pwl({' '.join(f'{t:.4e} {level * vdd:g}' for t, level in clock_points)})"]
    lines += [f"v{net} {net} 0 {level * vdd:g}" for net, level in decoder_levels(word).items()]
    for bit in range(SIMULATED):
        lines += [f"vd{bit} d{bit} 0 {(1 - stored(bit)) * vdd:g}", f"vz{bit} z{bit} 0 0"]
    lines += found.instances

    # wiring of the routed word, and the write-line pins of the bits that are not simulated
    lines += [f"cwire_{net} {net} 0 {value:.5g}f" for net, value in found.wire_ff.items()]
    lines += [f"cload_{net} {net} 0 {value * (BITS - SIMULATED):.5g}f" for net, value in found.load_ff.items()]

    # each bit starts from its stored value
    lines += [initial(found.kind, bit, stored(bit), vdd) for bit in range(SIMULATED)]

    if hit is not None and hit.charge_fc > 0:
        rise_tau, fall_tau = qcrit.PULSES[""]
        points = " ".join(f"{t:.6e} {current:.6e}"
                          for t, current in qcrit.pulse_points(hit.charge_fc, rise_tau, fall_tau, hit.start))
        node = found.node(hit.node) if hit.node in found.struck else bit_node(found, hit.node)
        ends = f"{node} 0" if hit.push_down else f"0 {node}"
        lines.append(f"istrike {ends} pwl(0 0 {points})")
    lines += [".option method=gear reltol=1e-4", ".control", *simulator.control, "set wr_singlescale",
              "set wr_vecnames", "option numdgt=9", f"tran {MAX_STEP:.3e} {STOP:.3e} 0 {MAX_STEP:.3e}",
              f"wrdata slice.txt {' '.join(probes)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bit_node(found: Slice, name: str) -> str:
    for nodes in found.bit_nodes.values():
        if name in nodes:
            return name
    known = [node for nodes in found.bit_nodes.values() for node in nodes]
    raise StrikeError(f"the slice of {found.array} has no node {name}; it has {', '.join([*found.struck, *known])}")


def output_probes() -> list[str]:
    return [f"v(q{bit})" for bit in range(SIMULATED)]


def corrupted(wave: measure.Waveforms, kind: Kind, word: str, vdd: float) -> bool:
    """True when any simulated bit ends more than half the supply from what its word must hold."""
    for bit in range(SIMULATED):
        level = output_level(kind, expected(word, bit))
        if abs(wave[f"v(q{bit})"][-1] - level * vdd) > 0.5 * vdd:
            return True
    return False


# quiet runs and strike times

@dataclass(frozen=True)
class Quiet:
    """A word with no strike: the level of every node at every moment, and when W opens."""

    word: str
    time: tuple
    levels: dict
    vdd: float

    def high_at(self, node: str, moment: float) -> bool:
        return measure.value_at(self.time, self.levels[node], moment) > 0.5 * self.vdd


def quiet_run(found: Slice, simulator: Simulator, word: str, folder: Path) -> Quiet:
    nodes = [*found.struck.values(), *(node for nodes in found.bit_nodes.values() for node in nodes)]
    probes = [*output_probes(), *(f"v({node})" for node in nodes if f"v({node})" not in output_probes())]
    run = folder / f"quiet_{word}"
    run_deck(deck_text(found, simulator, word, None, probes), run, "slice")
    wave = measure.read_wrdata(run / "slice.txt", f"{run}/slice")
    if corrupted(wave, found.kind, word, simulator.vdd):
        raise StrikeError(f"{run}: the {word} word of {found.array} does not end with its data when nothing strikes it")
    levels = {node: tuple(wave[f"v({node})"]) for node in nodes}
    return Quiet(word, tuple(wave.time), levels, simulator.vdd)


def opening(quiet: Quiet, vdd: float) -> float:
    """W's rise through half the supply in the addressed word."""
    try:
        return measure.crossing(quiet.time, quiet.levels["w"], 0.5 * vdd, True, after=CLOCK_RISES - CLOCK_EDGE)
    except measure.MeasureError as error:
        raise StrikeError(f"W of the addressed word never opens: {error}") from None


def strike_times(opens: float) -> dict[str, tuple]:
    """The sweep before the edge to W's opening, and one time early and one late in the high phase."""
    if not CLOCK_RISES <= opens < CLOCK_RISES + HIGH_PHASE - LATE_BEFORE_CLOSING - EARLY_AFTER_OPENING:
        raise StrikeError(f"W opens at {opens / NS:.3f} ns, outside the high phase that starts at {CLOCK_RISES / NS:g} ns")
    steps = int(math.floor((opens - CLOCK_RISES + WINDOW_BEFORE) / WINDOW_STEP + 1e-9))
    window = tuple(CLOCK_RISES - WINDOW_BEFORE + index * WINDOW_STEP for index in range(steps + 1))
    return {"window": window, "early": (opens + EARLY_AFTER_OPENING,),
            "late": (CLOCK_RISES + HIGH_PHASE - LATE_BEFORE_CLOSING,)}


# searches

def search_order(times) -> list[float]:
    """The times from the middle one outwards, the earlier of two equally far first."""
    ordered = sorted(times)
    if not ordered:
        raise StrikeError("a search needs at least one strike time")
    middle = ordered[(len(ordered) - 1) // 2]
    return sorted(ordered, key=lambda moment: (abs(moment - middle), moment))


def least_from(flips, hint: float, limit: float = qcrit.LIMIT_FC, flipped: bool = False) -> float:
    """Least charge that flips, to qcrit's resolution, searched outwards from a hint.

    The steps start at the resolution and square at each step, so a hint within 1% costs two runs
    and one a factor of two off about a dozen. flipped says that the hint is already known to flip.
    """
    hint = min(hint, limit)
    step = qcrit.RESOLUTION
    if flipped or flips(hint):
        high = hint
        while flips(high / step):
            high /= step
            step *= step
            if high / step < qcrit.FLOOR_FC:
                raise StrikeError(f"corrupts even at {high:g} fC, below the {qcrit.FLOOR_FC:g} fC floor")
        low = high / step
    else:
        low = hint
        while True:
            if low >= limit:
                return limit
            high = min(low * step, limit)
            if flips(high):
                break
            low, step = high, step * step
    return qcrit.narrowed(flips, low, high)


def least_over_times(corrupts, times, limit: float = qcrit.LIMIT_FC,
                     estimate: float = ESTIMATE_FC) -> tuple[float, float | None]:
    """Least charge that corrupts the word at any of the times, to qcrit's resolution, and the time it does so.

    The middle time gets the full search of the bit bench. Each other time, from the middle
    outwards, is then struck once just below the least charge found so far: where the word holds,
    that time cannot undercut the figure by more than the resolution, and where it does not, the
    search goes on down from there at that time. A search that holds at the limit everywhere gives
    the limit and no time.
    """
    least, best = limit, None
    for moment in search_order(times):
        corrupted_at = []

        def flips(charge, moment=moment):
            if corrupts(charge, moment):
                corrupted_at.append(charge)
                return True
            return False

        if best is None:
            try:
                found = qcrit.least_charge(flips, limit, estimate)
            except qcrit.QcritError as error:
                raise StrikeError(str(error)) from None
            if corrupted_at:
                least, best = found, moment
        elif flips(least / qcrit.RESOLUTION):
            least, best = least_from(flips, least / qcrit.RESOLUTION, limit, flipped=True), moment
    return least, best


@dataclass(frozen=True)
class Part:
    """The strike times of one figure of a node and word, and the sense of the strike at each."""

    when: str
    times: tuple
    senses: tuple


@dataclass(frozen=True)
class Search:
    """The least charge on one node of one word, one figure for each part: early, late, the window or hold."""

    found: Slice
    simulator: Simulator
    node: str
    word: str
    parts: tuple
    folder: Path

    def name(self, when: str) -> str:
        return f"{self.node}_{self.word}_{when}"

    def corrupts(self, part: Part, charge: float, moment: float, trial: str) -> bool:
        push_down = part.senses[part.times.index(moment)]
        folder = self.folder / self.name(part.when) / trial
        hit = Hit(self.node, moment, push_down, charge)
        run_deck(deck_text(self.found, self.simulator, self.word, hit, output_probes()), folder, "slice")
        wave = measure.read_wrdata(folder / "slice.txt", f"{folder}/slice")
        return corrupted(wave, self.found.kind, self.word, self.simulator.vdd)


@dataclass(frozen=True)
class Result:
    name: str
    charge_fc: float
    moment: float | None
    runs: int
    seconds: float
    when: str = ""


def perform(task) -> list[Result]:
    """Run one search in a pool process: every part of a slice search, or a qcrit search of the kit latch.

    A single strike time after the first takes the figure before it as its hint, since the clock
    gate holds the same state early and late in the high phase; the window gets its own search.
    """
    if isinstance(task, qcrit.Strike):
        start = clock.monotonic()
        name, charge, runs = qcrit.search(task)
        return [Result(name, charge, None, runs, clock.monotonic() - start)]
    count = iter(range(100_000))
    results, hint = [], None
    for part in task.parts:
        start, runs = clock.monotonic(), []

        def corrupts(charge, moment, part=part):
            runs.append(task.corrupts(part, charge, moment, f"trial{next(count):04d}"))
            return runs[-1]

        if len(part.times) == 1 and hint is not None:
            moment = part.times[0]
            charge = least_from(lambda value: corrupts(value, moment), hint)
            moment = moment if any(runs) else None
        else:
            charge, moment = least_over_times(corrupts, part.times)
        if len(part.times) == 1:
            hint = charge
        results.append(Result(task.name(part.when), charge, moment, len(runs), clock.monotonic() - start, part.when))
    return results


def searches(found: Slice, simulator: Simulator, quiet: dict[str, Quiet], times: dict[str, tuple],
             folder: Path) -> list[Search]:
    """Every periphery node of both words at each of its times, and the bits' storage nodes in hold."""
    swept = {"en", *(f"gate_{name}" for name in found.kind.latch_nodes)}
    found_searches = []
    for word in WORDS:
        for node, net in found.struck.items():
            parts = []
            for when in ("early", "late", "window"):
                if when == "window" and node not in swept:
                    continue
                moments = times[when]
                parts.append(Part(when, moments, tuple(quiet[word].high_at(net, moment) for moment in moments)))
            found_searches.append(Search(found, simulator, node, word, tuple(parts), folder))

    # each bit's storage nodes, struck late in the high phase of the unaddressed word
    for nodes in found.bit_nodes.values():
        for node in nodes:
            moments = times["late"]
            senses = tuple(quiet["unaddressed"].high_at(node, moment) for moment in moments)
            found_searches.append(Search(found, simulator, node, "unaddressed", (Part("hold", moments, senses),), folder))
    return found_searches


def bit_figure(name: str) -> str:
    """bit0_x_unaddressed_hold becomes x_0: the node and the value its bit holds."""
    match = re.fullmatch(r"bit(\d+)_(.+)_unaddressed_hold", name)
    if not match:
        raise StrikeError(f"{name} is not a bit search")
    return f"{match[2]}_{stored(int(match[1]))}"


def weakest(results: dict[str, float], names) -> tuple[str, float]:
    """The name and figure of the least of the named results."""
    chosen = [(results[name], name) for name in names]
    if not chosen:
        raise StrikeError("no figure to pick the weakest from")
    value, name = min(chosen)
    return name, value


def figures_of(results: list[Result], bit_names: set[str], kit_names: set[str],
               times: dict[str, tuple]) -> tuple[dict[str, float], str]:
    """Every printed figure, one per node, word and time, with the ratios; and the weakest periphery search."""
    figures = {}
    for result in results:
        if result.name in bit_names:
            figures[f"{bit_figure(result.name)}_fc"] = result.charge_fc
        else:
            figures[f"{result.name.removesuffix('_fc')}_fc"] = result.charge_fc
            if result.when == "window" and result.moment is not None:
                figures[f"{result.name}_ps"] = (result.moment - CLOCK_RISES) / PS
    charges = {result.name: result.charge_fc for result in results}
    periphery = [name for name in charges if name not in bit_names | kit_names]
    word_name, word_fc = weakest(charges, periphery)
    _, bit_fc = weakest(charges, bit_names)
    _, kit_fc = weakest(charges, kit_names)
    figures.update(word_weakest_fc=word_fc, bit_weakest_fc=bit_fc, kit_weakest_fc=kit_fc,
                   weakest_word_ratio=word_fc / kit_fc, word_over_bit=word_fc / bit_fc)
    figures.update({f"{when}_ps": (moments[0] - CLOCK_RISES) / PS for when, moments in times.items()
                    if when != "window"})
    return figures, word_name


@dataclass
class Bench:
    """The whole bench at one corner: the slice, its searches and the kit latch beside it."""

    found: Slice
    results: list[Result] = field(default_factory=list)
    figures: dict[str, float] = field(default_factory=dict)
    weakest_name: str = ""
    seconds: float = 0.0

    @property
    def runs(self) -> int:
        return sum(result.runs for result in self.results)


def run_bench(array: str, netlists: dict[str, Path], kit_netlist: Path, simulator: Simulator, folder: Path,
              jobs: int | None = None, report=print) -> Bench:
    """Every search of one array's word slice and of the kit latch, at one corner."""
    start = clock.monotonic()
    found = build_slice(array, netlists, simulator, folder)
    report(f"slice of {array}: wiring of word {found.wire_word}, "
           + ", ".join(f"{net} {value:.2f} fF" for net, value in found.wire_ff.items())
           + "; write-line load of each bit not simulated, "
           + ", ".join(f"{net} {value:.2f} fF" for net, value in found.load_ff.items()))
    quiet = {word: quiet_run(found, simulator, word, folder) for word in WORDS}
    times = strike_times(opening(quiet["addressed"], simulator.vdd))
    tasks = searches(found, simulator, quiet, times, folder)
    kit = qcrit.strikes(qcrit.kit_target(kit_netlist), simulator, folder / "kit")
    bit_names = {task.name(part.when) for task in tasks for part in task.parts if part.when == "hold"}
    kit_names = {strike.name for strike in kit}

    # longest searches first, so that the pool ends together
    ordered = sorted(tasks, key=lambda task: -sum(len(part.times) for part in task.parts)) + kit
    bench = Bench(found)
    with ProcessPoolExecutor(max_workers=jobs or os.cpu_count() or 1) as pool:
        futures = [pool.submit(perform, task) for task in ordered]
        for future in as_completed(futures):
            for result in future.result():
                bench.results.append(result)
                report(progress(result))
    bench.results.sort(key=lambda result: result.name)
    bench.figures, bench.weakest_name = figures_of(bench.results, bit_names, kit_names, times)
    bench.seconds = clock.monotonic() - start
    return bench


def progress(result: Result) -> str:
    if result.charge_fc >= qcrit.LIMIT_FC and result.moment is None and result.when:
        verdict = f"holds at the {qcrit.LIMIT_FC:g} fC limit"
    else:
        moment = f" at {(result.moment - CLOCK_RISES) / PS:+.0f} ps from the clock edge" if result.when == "window" else ""
        verdict = f"needs {result.charge_fc:.4g} fC{moment}"
    return f"search {result.name}: {verdict}, {result.runs} runs in {result.seconds:.0f} s"


def lines_of(bench: Bench) -> list[str]:
    found = bench.found
    lines = [f"{name} = {value:.4g}" for name, value in bench.figures.items()]
    lines.append(f"wire_word = {found.wire_word}")
    lines += [f"{net}_wire_ff = {value:.4g}" for net, value in found.wire_ff.items()]
    lines += [f"{net}_pin_ff = {value:.4g}" for net, value in found.load_ff.items()]
    return lines


# command

def main(argv=None) -> int:
    import argparse
    import sys

    from exlatch.characterise.corners import CornerError
    from exlatch.study.__main__ import corners

    parser = argparse.ArgumentParser(prog="exlatch.study.strike", description=__doc__)
    parser.add_argument("--array", required=True, help="array whose word row is sliced")
    parser.add_argument("--corner", action="append", help="corner name (repeatable); default every corner")
    parser.add_argument("--limits", default="signoff/exlatch.limits.toml", help="specification with the corners")
    parser.add_argument("--extracted", default="build/extracted", help="folder of signoff extract's netlists")
    parser.add_argument("--work", default="build/strike", help="folder for the runs")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice runs at once; default one per core")
    arguments = parser.parse_args(argv)

    def report(line: str) -> None:
        print(line, flush=True)

    try:
        kind = kind_of(arguments.array)
        names = [*cells_of(kind), arguments.array]
        # signoff gives one netlist that holds every cell of the slice, the array and the kit latch
        if "SIGNOFF_NETLIST" in os.environ:
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
            runs = [(None, Simulator.from_signoff(os.environ), dict.fromkeys(names, netlist), netlist,
                     Path(os.environ["SIGNOFF_DIR"]))]
        else:
            extracted = Path(arguments.extracted)
            runs = [(corner, Simulator.from_corner(corner), {name: extracted / f"{name}.spice" for name in names},
                     extracted / f"{qcrit.KIT_LATCH}.spice", Path(arguments.work) / arguments.array / corner.name)
                    for corner in corners(arguments)]
        for corner, simulator, netlists, kit_netlist, folder in runs:
            bench = run_bench(arguments.array, netlists, kit_netlist, simulator, folder, arguments.jobs, report)
            prefix = f"{corner.name} {arguments.array} " if corner else ""
            print("\n".join(f"{prefix}{line}" for line in lines_of(bench)))
            print(f"{prefix}weakest periphery search: {bench.weakest_name}")
            print(f"{prefix}{bench.runs} strike runs in {bench.seconds:.0f} s", flush=True)
    except (CornerError, measure.MeasureError, RunError, StrikeError, qcrit.QcritError, KeyError) as error:
        print(f"exlatch.study.strike: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
