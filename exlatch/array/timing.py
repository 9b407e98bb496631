"""Static timing and energy of the routed arrays."""

from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from exlatch.characterise.corners import Corner, read_corners

KIT = "ihp-sg13g2"
PARASITICS = Path(__file__).with_name("parasitics.tcl")
STA = Path(__file__).with_name("sta.tcl")

# OpenROAD's rules for the kit, a link to IHP_rcx_patterns.rules
RULES = "platforms/ihp-sg13g2/rcx_patterns.rules"


# corners of the specification, each timed with the kit's library of the same name
LIMITS = Path(__file__).resolve().parents[2] / "signoff/exlatch.limits.toml"
CORNERS = tuple(read_corners(LIMITS))

# boundary of every run
PERIOD_NS = 4.0
HIGH_NS = 2.0
INPUT_SLEW_NS = 0.05
Q_LOAD_PF = 0.005
SHIFT_NS = 0.1
SWEEP_NS = 0.02
TIMEOUT_S = 120

# rounding of four-digit reports
SAME_NS = 0.0003

# the read driver of each array and the edge of its enable that drives the bit line
READ_ENABLES = {"exl_rdrv_1": ("OE", "rise"), "sg13g2_ebufn_2": ("TE_B", "fall")}

# words of the two power cases
WRITE_WORD = 0
READ_DURING_WRITE = 7
READ_WORDS = (0, 1)

FIGURES = ("read_access_ns", "clk_to_q_ns", "setup_we_ns", "setup_wa_ns", "setup_d_ns", "least_high_ns",
           "energy_write_pj", "energy_read_pj")


class TimingError(RuntimeError):
    """A run, report or figure that cannot give a timing result."""


# report parsing

@dataclass
class Step:
    time: float
    delay: float | None
    slew: float | None
    cap: float | None
    edge: str
    text: str

    @property
    def pin(self) -> str:
        return self.text.split()[0] if self.edge and re.fullmatch(r"\S+ \([^)]*\)", self.text) else ""

    @property
    def sense(self) -> str:
        return {"^": "rise", "v": "fall"}.get(self.edge, "")


@dataclass
class TimingPath:
    start: str
    end: str
    group: str = ""
    launch: list[Step] = field(default_factory=list)
    capture: list[Step] = field(default_factory=list)
    arrival: float | None = None
    required: float | None = None
    slack: float | None = None
    borrow: dict[str, float] = field(default_factory=dict)

    def pins(self, steps: list[Step] | None = None) -> list[Step]:
        return [step for step in (self.launch if steps is None else steps) if step.pin]

    def labelled(self, label: str, steps: list[Step] | None = None) -> Step | None:
        found = [step for step in (self.launch if steps is None else steps) if step.text.startswith(label)]
        return found[-1] if found else None

    @property
    def first(self) -> Step:
        return self.pins()[0]

    @property
    def last(self) -> Step:
        return self.pins()[-1]

    def borrow_value(self, name: str) -> float:
        found = [value for label, value in self.borrow.items() if label.endswith(name)]
        if len(found) != 1:
            raise TimingError(f"the path {self.describe()} has no {name} in its borrowing")
        return found[0]

    def describe(self) -> str:
        return f"{self.first.pin} {self.first.sense} -> {self.last.pin} {self.last.sense}"


NUMBER = r"-?\d+\.\d+"
STEP = re.compile(rf"^\s*((?:{NUMBER}\s+)*{NUMBER})\s+(?:([\^v])\s+)?(\S.*)$")
BORROW = re.compile(rf"^(\S.*?)\s+({NUMBER})$")
LABELS = ("clock ", "data arrival time", "data required time", "slack (", "library setup time", "library hold time",
          "time given to startpoint", "time borrowed from endpoint", "input external delay", "output external delay")


def sections(text: str, where: str) -> dict[str, list[str]]:
    """Split a run's output at its "@@ section" lines. A run without its end line, or with an error, fails."""
    found: dict[str, list[str]] = {}
    current = None
    ended = False
    for line in text.splitlines():
        if re.match(r"^(Error|Warning)\b", line):
            raise TimingError(f"{where}: {line.strip()}")
        if line.startswith("@@ section "):
            current = line[len("@@ section "):].strip()
            if current in found:
                raise TimingError(f"{where}: section {current} is given twice")
            found[current] = []
        elif line.strip() == "@@ end":
            ended = True
            current = None
        elif current is not None:
            found[current].append(line)
    if not ended:
        raise TimingError(f"{where}: the run stopped before its end ({len(found)} sections written)")
    return found


def section(found: dict[str, list[str]], name: str, where: str) -> list[str]:
    if name not in found:
        raise TimingError(f"{where}: no {name} section")
    return found[name]


def parse_paths(lines: list[str], where: str) -> list[TimingPath]:
    """Every path of a report_checks report in full format."""
    paths: list[TimingPath] = []
    path = None
    columns: list[str] = []
    part = "launch"
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        place = f"{where}, line {number}"
        if not text or set(text) == {"-"}:
            if not text and path is not None and part == "launch" and path.arrival is not None:
                part = "capture"
            continue
        if text == "No paths found.":
            continue
        if text.startswith("Startpoint:"):
            path = TimingPath(text.split()[1], "")
            paths.append(path)
            columns, part = [], "launch"
            continue
        if path is None:
            raise TimingError(f"{place}: a line outside any path: {text!r}")
        if text.startswith("Endpoint:"):
            path.end = text.split()[1]
        elif text.startswith("Path Group:"):
            path.group = text.split(":", 1)[1].strip()
        elif text.startswith("Path Type:"):
            if text.split(":", 1)[1].strip() != "max":
                raise TimingError(f"{place}: not a max path: {text!r}")
        elif text.endswith("Description"):
            columns = text.split()[:-1]
        elif text == "(Path is unconstrained)":
            part = "summary"
        elif text == "Time Borrowing Information":
            part = "borrow"
        elif part == "borrow":
            match = BORROW.match(text)
            if not match:
                raise TimingError(f"{place}: unreadable borrowing line {text!r}")
            path.borrow[match[1]] = float(match[2])
        else:
            step = parse_step(text, columns, place)
            if step.text == "data arrival time":
                if part == "launch":
                    path.arrival = step.time
            elif step.text == "data required time":
                if part == "capture":
                    path.required = step.time
                    part = "summary"
            elif re.fullmatch(r"slack \((MET|VIOLATED)\)", step.text):
                path.slack = step.time
            elif part == "launch":
                path.launch.append(step)
            elif part == "capture":
                path.capture.append(step)
            else:
                raise TimingError(f"{place}: unexpected line {text!r}")
    for path in paths:
        if not path.end or path.arrival is None or not path.pins():
            raise TimingError(f"{where}: the path from {path.start} is cut short")
        if path.required is not None and path.slack is None:
            raise TimingError(f"{where}: the path from {path.start} to {path.end} has no slack")
    return paths


def parse_step(text: str, columns: list[str], place: str) -> Step:
    match = STEP.match(text)
    if not match or not columns:
        raise TimingError(f"{place}: unreadable line {text!r}")
    label = match[3].strip()
    known = label.startswith(LABELS) if not match[2] else re.fullmatch(r"\S+ \([^)]*\)", label) or label in (
        "input external delay", "output external delay")
    if not known:
        raise TimingError(f"{place}: unreadable line {text!r}")
    numbers = [float(value) for value in match[1].split()]
    if len(numbers) > len(columns):
        raise TimingError(f"{place}: more numbers than columns in {text!r}")
    values = dict(zip(columns[len(columns) - len(numbers):], numbers))
    return Step(values["Time"], values.get("Delay"), values.get("Slew"), values.get("Cap"), match[2] or "",
                match[3].strip())


def worst(items: list, key, what: str):
    """The item with the greatest key, the first of equals."""
    if not items:
        raise TimingError(f"no {what} to take the worst of")
    best = items[0]
    for item in items[1:]:
        if key(item) > key(best):
            best = item
    return best


def check_clean(lines: list[str], where: str) -> None:
    """Every instance linked to a Liberty cell and every driver annotated from the SPEF."""
    unlinked = [line.split()[1] for line in lines if line.startswith("unlinked ")]
    if unlinked:
        raise TimingError(f"{where}: no Liberty cell for {', '.join(unlinked)}")
    if not any(re.fullmatch(r"instances [1-9]\d*", line) for line in lines):
        raise TimingError(f"{where}: the instance count is missing")


def check_annotated(lines: list[str], where: str) -> None:
    counts = {}
    for line in lines:
        match = re.fullmatch(r"Found (\d+) (unannotated|partially unannotated) drivers\.", line.strip())
        if match:
            counts[match[2]] = int(match[1])
    if set(counts) != {"unannotated", "partially unannotated"}:
        raise TimingError(f"{where}: the parasitic annotation report is incomplete")
    if any(counts.values()):
        listed = [line.strip() for line in lines if line.strip() and not line.startswith("Found")]
        raise TimingError(f"{where}: {counts['unannotated']} unannotated and {counts['partially unannotated']} "
                          f"partially annotated drivers: {', '.join(listed)}")


# figures from the reports

def read_access(paths: list[TimingPath], enable: str, edge: str, reads: set[str], outputs: set[str],
                where: str) -> TimingPath:
    """The latest Q after an RA edge, through a read driver's enabling edge."""
    for path in paths:
        through = [step for step in path.pins() if re.fullmatch(rf"word\d+_read\d+/{enable}", step.pin)]
        if len(through) != 1 or through[0].sense != edge:
            raise TimingError(f"{where}: the path {path.describe()} does not pass one read driver's "
                              f"{enable} {edge}")
    found = {(path.first.pin, path.first.sense, path.last.pin) for path in paths}
    missing = sorted({(start, sense, end) for start in reads for sense in ("rise", "fall") for end in outputs} - found)
    if missing:
        shown = ", ".join(f"{start} {sense} to {end}" for start, sense, end in missing[:4])
        raise TimingError(f"{where}: no read path from {shown}" + (f" and {len(missing) - 4} more"
                                                                   if len(missing) > 4 else ""))
    return worst(paths, lambda path: path.arrival, f"{where} read paths")


def via_data(path: TimingPath) -> bool:
    return path.labelled("time given to startpoint") is not None


def clk_to_q(paths: list[TimingPath], outputs: set[str], where: str) -> TimingPath:
    """The latest Q after the rising edge of CLK, from a bit opened by W or passing new data on D."""
    for path in paths:
        if not path.pins()[0].pin == "CLK" or path.last.pin not in outputs:
            raise TimingError(f"{where}: the path {path.describe()} does not run from CLK to Q")
    ends = {path.last.pin for path in paths}
    if ends != outputs:
        raise TimingError(f"{where}: no path from CLK to {', '.join(sorted(outputs - ends))}")
    return worst(paths, lambda path: path.arrival, f"{where} clock-to-output paths")


def setup_of(path: TimingPath, shift: float, where: str) -> float:
    """Setup to the rising edge of CLK: the period less the slack, checked against its parts."""
    edge = path.labelled("clock CLK (rise edge)", path.capture)
    library = path.labelled("library setup time", path.capture)
    pessimism = path.labelled("clock reconvergence pessimism", path.capture)
    clock_pins = path.pins(path.capture)
    if None in (edge, library, pessimism, path.slack) or not clock_pins:
        raise TimingError(f"{where}: the setup path {path.describe()} lacks its capture clock or setup")
    setup = edge.time - path.slack - shift
    latency = clock_pins[-1].time - edge.time
    parts = path.arrival - shift - library.delay - latency - pessimism.delay
    if abs(parts - setup) > SAME_NS:
        raise TimingError(f"{where}: the setup of {path.describe()} is {setup:.4f} ns from the slack but "
                          f"{parts:.4f} ns from its parts")
    return setup


def worst_setup(paths: list[TimingPath], shift: float, where: str) -> tuple[float, TimingPath]:
    path = worst(paths, lambda path: setup_of(path, shift, where), f"{where} setup paths")
    return setup_of(path, shift, where), path


def least_high_of(path: TimingPath, where: str) -> float:
    """The high phase at which the transfer into the bit just closes in time.

    The high phase less the borrowing left over, checked against the arrival at D less the
    opening of W, plus the bit's setup to W falling and less the latency W gains as it falls.
    """
    names = ("nominal pulse width", "clock latency difference", "library setup time", "max time borrow",
             "actual time borrow")
    try:
        values = {name: path.borrow_value(name) for name in names}
    except TimingError as error:
        raise TimingError(f"{where}: {error}") from None
    opening = path.pins(path.capture)
    if not opening or path.slack is None:
        raise TimingError(f"{where}: the path {path.describe()} lacks the opening of its latch")
    least = (values["nominal pulse width"] - values["max time borrow"] + values["actual time borrow"]
             - min(path.slack, 0.0))
    parts = (path.arrival - opening[-1].time - values["library setup time"] - values["clock latency difference"])
    if abs(parts - least) > SAME_NS:
        raise TimingError(f"{where}: the least high phase of {path.describe()} is {least:.4f} ns from the "
                          f"borrowing but {parts:.4f} ns from its parts")
    return least


def least_high(paths: list[TimingPath], where: str) -> tuple[float, TimingPath]:
    path = worst(paths, lambda path: least_high_of(path, where), f"{where} capture paths")
    return least_high_of(path, where), path


# energy

def activities(case: str, nets: list[str], period: float, high: float) -> tuple[dict, dict]:
    """Transitions in a cycle and duty of every net, and of the read drivers that switch Q.

    A write: WE high, WA at word 0, RA held at word 7, half the data bits toggling each cycle.
    A read: CLK and WE low, RA[0] toggling between words 0 and 1, which differ in half their bits.
    """
    if case not in ("write", "read"):
        raise TimingError(f"no power case {case}")
    writing = case == "write"
    clock = high / period
    address = WRITE_WORD if writing else 0
    read_address = READ_DURING_WRITE if writing else READ_WORDS[0]
    found, drivers = {}, {}
    for net in nets:
        match = re.fullmatch(r"([A-Za-z_]+?)(?:\[(\d+)\]|(\d+)(?:_(\d+))?)?", net)
        if not match:
            raise TimingError(f"net {net} has no activity in the {case} case")
        role, index = match[1], int(match[2] or match[3] or 0)
        read_toggles = not writing and index in READ_WORDS
        table = {
            "CLK": (2, clock) if writing else (0, 0),
            "WE": (0, 1 if writing else 0),
            "we_n": (0, 0 if writing else 1),
            "WA": (0, address >> index & 1),
            "wa_n": (0, 1 - (address >> index & 1)),
            "RA": (0 if writing or index else 1, 0.5 if not writing and index == 0 else read_address >> index & 1),
            "ra_n": (0 if writing or index else 1, 0.5 if not writing and index == 0
                     else 1 - (read_address >> index & 1)),
            "D": (0.5 if writing else 0, 0.5),
            "captured": (0.5 if writing else 0, 0.5),
            "data": (0.5 if writing else 0, 0.5),
            "en": (0, 1 if writing and index == WRITE_WORD else 0),
            "gclk": (2, clock) if writing and index == WRITE_WORD else (0, 0),
            "w": (2, clock) if writing and index == WRITE_WORD else (0, 0),
            "w_n": (2, 1 - clock) if writing and index == WRITE_WORD else (0, 1),
            "select": (1, 0.5) if read_toggles else (0, 1 if writing and index == READ_DURING_WRITE else 0),
            "oe": (1, 0.5) if read_toggles else (0, 1 if writing and index == READ_DURING_WRITE else 0),
            "oe_n": (1, 0.5) if read_toggles else (0, 0 if writing and index == READ_DURING_WRITE else 1),
            "stored_n": (0.5 if writing and index == WRITE_WORD else 0, 0.5),
            "stored": (0.5 if writing and index == WRITE_WORD else 0, 0.5),
            "Q": (0 if writing else 0.5, 0.5),
            "reset_off": (0, 1),
        }
        if role not in table or (match[2] is None and role in ("WA", "RA", "D", "Q")):
            raise TimingError(f"net {net} has no activity in the {case} case")
        found[net] = table[role]

        # each of the two read words drives half the toggles of a differing bit
        if role == "Q":
            bit = int(match[2])
            for word in range(2 ** sum(1 for name in nets if name.startswith("RA["))):
                drivers[f"word{word}_read{bit}/Z"] = (0.25, 0.5) if not writing and word in READ_WORDS else (0, 0.5)
    return found, drivers


def activity_script(found: dict, drivers: dict, inputs: set[str]) -> str:
    lines = []
    for net, (toggles, duty) in found.items():
        if net in inputs:
            lines.append(f"set_power_activity -input_ports [get_ports {{{net}}}] -activity {toggles:g} "
                         f"-duty {duty:g}")
        lines.append(f"set_power_activity -pins [get_pins -of_objects [get_nets {{{net}}}]] "
                     f"-activity {toggles:g} -duty {duty:g}")
    for pin, (toggles, duty) in drivers.items():
        lines.append(f"set_power_activity -pins [get_pins {{{pin}}}] -activity {toggles:g} -duty {duty:g}")
    return "\n".join(lines) + "\n"


def check_activities(lines: list[str], found: dict, drivers: dict, period: float, where: str) -> int:
    """Every pin carries exactly the activity that the case gives it."""
    count = 0
    for line in lines:
        words = line.split()
        if len(words) == 3 and words[1:] == ["-", "open"]:
            continue
        if len(words) != 5:
            raise TimingError(f"{where}: unreadable activity line {line!r}")
        pin, net, density, duty, origin = words
        toggles, wanted_duty = drivers.get(pin, found.get(net, (None, None)))
        if toggles is None:
            raise TimingError(f"{where}: pin {pin} on net {net} has no activity in the case")
        given = float(density) * period * 1e-9
        if origin != "user" or abs(given - toggles) > 1e-3 or abs(float(duty) - wanted_duty) > 1e-3:
            raise TimingError(f"{where}: pin {pin} has {given:g} transitions a cycle at duty {duty} ({origin}), "
                              f"not {toggles:g} at {wanted_duty:g}")
        count += 1
    if not count:
        raise TimingError(f"{where}: no pin activities were reported")
    return count


def parse_power(lines: list[str], where: str) -> dict[str, float]:
    for line in lines:
        words = line.split()
        if words and words[0] == "Total" and len(words) >= 5:
            try:
                internal, switching, leakage, total = (float(value) for value in words[1:5])
            except ValueError:
                break
            if abs(internal + switching + leakage - total) > 1e-6 * max(abs(total), 1e-12):
                raise TimingError(f"{where}: the power total does not add up: {line.strip()!r}")
            return {"internal": internal, "switching": switching, "leakage": leakage}
    raise TimingError(f"{where}: no readable Total line in the power report")


def parse_net_caps(lines: list[str], where: str) -> dict[str, float]:
    """Total capacitance of each net of a report_net, in pF, the middle of a rise-fall range."""
    caps, net = {}, None
    for line in lines:
        text = line.strip()
        if text.startswith("Net "):
            net = text.split(None, 1)[1]
        elif text.startswith("Total capacitance:"):
            match = re.fullmatch(rf"Total capacitance: ({NUMBER})(?:-({NUMBER}))?", text)
            if net is None or not match:
                raise TimingError(f"{where}: unreadable capacitance line {text!r}")
            low, high = float(match[1]), float(match[2] or match[1])
            caps[net] = (low + high) / 2
    return caps


def energy_pj(power: dict[str, float], caps: dict[str, float], found: dict, vdd: float, period: float,
              where: str) -> float:
    """Energy of one cycle: the cells' internal and switching power over the period, and the
    input nets, which OpenSTA leaves to the driver outside, at half C V^2 a transition."""
    toggled = [net for net in caps if found.get(net, (0, 0))[0]]
    unknown = sorted(net for net in caps if net not in found)
    if unknown:
        raise TimingError(f"{where}: input nets {', '.join(unknown)} have no activity in the case")
    cells = (power["internal"] + power["switching"]) * period * 1e3
    inputs = sum(0.5 * caps[net] * vdd ** 2 * found[net][0] for net in toggled)
    return cells + inputs


# netlist

@dataclass(frozen=True)
class Netlist:
    design: str
    inputs: dict[str, int]
    outputs: dict[str, int]
    wires: list[str]
    read_driver: str

    def bits(self, port: str) -> list[str]:
        width = {**self.inputs, **self.outputs}[port]
        return [f"{port}[{bit}]" for bit in range(width)] if width else [port]

    @property
    def nets(self) -> list[str]:
        ports = [bit for port in [*self.inputs, *self.outputs] for bit in self.bits(port)]
        return ports + self.wires


def read_netlist(path: Path, design: str) -> Netlist:
    if not path.is_file():
        raise TimingError(f"no netlist {path}")
    text = path.read_text(errors="replace")
    if not re.search(rf"^\s*module\s+{re.escape(design)}\b", text, re.M):
        raise TimingError(f"{path}: no module {design}")
    ports: dict[str, dict[str, int]] = {"input": {}, "output": {}}
    for direction, high, name in re.findall(r"^\s*(input|output)\s+(?:\[(\d+):0\]\s+)?(\w+)\s*;", text, re.M):
        ports[direction][name] = int(high) + 1 if high else 0
    wires = re.findall(r"^\s*wire\s+(\w+)\s*;", text, re.M)
    cells = set(re.findall(r"^\s*(\w+)\s+word\d+_read\d+\s*\(", text, re.M))
    if len(cells) != 1 or next(iter(cells)) not in READ_ENABLES:
        raise TimingError(f"{path}: the read drivers are {', '.join(sorted(cells)) or 'missing'}, "
                          f"not one of {', '.join(READ_ENABLES)}")
    for port in ("CLK", "WE", "WA", "RA", "D"):
        if port not in ports["input"]:
            raise TimingError(f"{path}: no input {port}")
    if "Q" not in ports["output"]:
        raise TimingError(f"{path}: no output Q")
    return Netlist(design, ports["input"], ports["output"], wires, next(iter(cells)))


# runs

@dataclass(frozen=True)
class Setup:
    blocks: Path
    libraries: Path
    work: Path
    kit: Path
    rules: Path

    @classmethod
    def from_environment(cls, blocks: Path, libraries: Path, work: Path) -> "Setup":
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.ref/sg13g2_stdcell/lib"
        rules = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / RULES
        return cls(blocks, libraries, work, kit, rules)

    def kit_lib(self, corner: Corner) -> Path:
        return self.kit / f"sg13g2_stdcell_{corner.name}.lib"

    def project_lib(self, corner: Corner) -> Path:
        return self.libraries / corner.name / f"exlatch_{corner.name}.lib"

    def spef(self, array: str) -> Path:
        return self.work / array / f"{array}.spef"


def require_tool(name: str) -> str:
    found = shutil.which(name)
    if found is None:
        raise TimingError(f"{name} is not on PATH")
    return found


def require_file(path: Path, what: str) -> Path:
    if not path.is_file() or path.stat().st_size == 0:
        raise TimingError(f"no {what} {path}")
    return path


def run_tool(command: list[str], script: Path, log: Path, where: str) -> str:
    try:
        result = subprocess.run([*command, str(script.resolve())], cwd=script.parent, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise TimingError(f"{where}: {command[0]} took more than {TIMEOUT_S} s") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        errors = [line.strip() for line in output.splitlines() if re.match(r"(\[)?ERROR|Error", line)]
        cause = f" ({errors[-1]})" if errors else ""
        raise TimingError(f"{where}: {command[0]} stopped with status {result.returncode}{cause}, see {log}")
    return output


def rules_model(rules: Path) -> str:
    """The rules file must hold exactly one density model, which the extraction takes as index 0."""
    require_file(rules, "OpenRCX rules file")
    models = re.findall(r"^DensityModel\s+(\d+)\s*$", rules.read_text(errors="replace"), re.M)
    if models != ["0"]:
        raise TimingError(f"{rules}: holds density models {', '.join(models) or 'none'}, not exactly model 0")
    return f"{rules} (model 0 of 1)"


def extract(setup: Setup, array: str) -> Path:
    """SPEF of the routed array from OpenRCX."""
    odb = require_file(setup.blocks / array / f"{array}.odb", "routed database")
    rules_model(setup.rules)
    require_tool("openroad")
    folder = setup.work / array
    folder.mkdir(parents=True, exist_ok=True)
    spef = setup.spef(array)
    spef.unlink(missing_ok=True)
    script = folder / "parasitics.tcl"
    script.write_text("\n".join([f"set odb {odb.resolve()}", f"set rules {setup.rules.absolute()}",
                                 f"set spef {spef.resolve()}", "set threads 1",
                                 f"source {PARASITICS.resolve()}"]) + "\n")
    output = run_tool(["openroad", "-no_init", "-no_splash", "-exit"], script, folder / "parasitics.log", array)
    if "@@ end" not in output:
        raise TimingError(f"{array}: the extraction stopped before its end, see {folder / 'parasitics.log'}")
    return require_file(spef, "SPEF written by the extraction")


def sta_script(setup: Setup, array: str, corner: Corner, task: str, script: Path, **extra) -> Path:
    netlist = require_file(setup.blocks / array / f"{array}.v", "netlist")
    values = {"task": task, "design": array, "netlist": netlist.resolve(),
              "spef": require_file(setup.spef(array), "SPEF").resolve(),
              "kit_lib": require_file(setup.kit_lib(corner), "kit Liberty").resolve(),
              "project_lib": require_file(setup.project_lib(corner), "project Liberty").resolve(),
              "period": PERIOD_NS, "high": HIGH_NS, "input_slew": INPUT_SLEW_NS, "q_load": Q_LOAD_PF, **extra}
    script.parent.mkdir(parents=True, exist_ok=True)
    script.write_text("".join(f"set {name} {{{value}}}\n" for name, value in values.items())
                      + f"source {STA.resolve()}\n")
    return script


def run_sta(setup: Setup, array: str, corner: Corner, task: str, name: str | None = None,
            **extra) -> dict[str, list[str]]:
    """One OpenSTA run of a task, its sections after the design is found linked and annotated."""
    require_tool("sta")
    name = name or task
    folder = setup.work / array / corner.name
    script = sta_script(setup, array, corner, task, folder / f"{name}.tcl", **extra)
    where = f"{array} {corner.name} {name}"
    output = run_tool(["sta", "-no_init", "-no_splash", "-exit"], script, folder / f"{name}.rpt", where)
    found = sections(output, where)
    check_clean(section(found, "linked", where), where)
    check_annotated(section(found, "annotation", where), where)
    return found


@dataclass
class Result:
    array: str
    corner: str
    figures: dict = field(default_factory=dict)
    lines: list[str] = field(default_factory=list)

    def add(self, name: str, value: float, unit: str, note: str) -> None:
        self.figures[name] = round(value, 4)
        label = name.rsplit("_", 1)[0]
        self.lines += [f"{self.array} {self.corner} {label} = {value:.4f} {unit}", f"  {note}"]


def timing_figures(setup: Setup, array: str, corner: Corner, netlist: Netlist, result: Result) -> None:
    enable, edge = READ_ENABLES[netlist.read_driver]
    found = run_sta(setup, array, corner, "figures", shift=SHIFT_NS,
                    read_enable=f"word*_read*/{enable}", read_edge=edge)
    where = f"{array} {corner.name}"

    def paths(name: str) -> list[TimingPath]:
        parsed = parse_paths(section(found, name, where), f"{where} {name}")
        if not parsed:
            raise TimingError(f"{where}: no paths in the {name} section")
        return parsed

    outputs = set(netlist.bits("Q"))
    reads = [path for bit in netlist.bits("RA") for edge in ("rise", "fall")
             for path in paths(f"read_access {bit} {edge}")]
    path = read_access(reads, enable, edge, set(netlist.bits("RA")), outputs, where)
    through = ", ".join(step.pin for step in path.pins()[1:-1] if not step.pin.endswith(("/A", "/B", "/C", "/D")))
    result.add("read_access_ns", path.arrival - path.first.time, "ns", f"{path.describe()} through {through}")
    result.figures.update(read_access_from=path.first.pin, read_access_from_edge=path.first.sense,
                          read_access_to=path.last.pin, read_access_to_edge=path.last.sense)

    late = paths("clk_to_q")
    path = clk_to_q(late, outputs, where)
    kinds = {kind: [item.arrival for item in late if via_data(item) == (kind == "D")] for kind in ("D", "W")}
    if via_data(path):
        bit = path.labelled("time given to startpoint")
        note = f"new data through {path.start}/D, {bit.delay:.4f} ns after W opened, to {path.last.pin}"
    else:
        note = f"opened by W at {path.start}, to {path.last.pin}"
    latest = ", ".join(f"{max(found):.4f} ns through {kind}" for kind, found in kinds.items() if found)
    result.add("clk_to_q_ns", path.arrival, "ns", f"{note} (latest {latest})")
    result.figures["clk_to_q_through"] = "D" if via_data(path) else "W"
    result.figures.update({f"clk_to_q_{kind.lower()}_ns": max(found) for kind, found in kinds.items() if found})

    for name in ("we", "wa", "d"):
        value, path = worst_setup(paths(f"setup_{name}"), 0.0, where)
        shifted, moved = worst_setup(paths(f"setup_{name}_shifted"), SHIFT_NS, where)
        if abs(shifted - value) > SAME_NS or moved.slack is None or path.slack is None \
                or abs(path.slack - moved.slack - SHIFT_NS) > SAME_NS:
            raise TimingError(f"{where}: with the inputs {SHIFT_NS} ns later the setup of {name.upper()} moved "
                              f"from {value:.4f} to {shifted:.4f} ns, not with its slack")
        library = -path.labelled("library setup time", path.capture).delay
        latency = path.pins(path.capture)[-1].time - path.labelled("clock CLK (rise edge)", path.capture).time
        result.add(f"setup_{name}_ns", value, "ns", f"{path.describe()}: arrival {path.arrival:.4f} + setup "
                   f"{library:.4f} - clock latency {latency:.4f} ns")

    value, path = least_high(paths("capture"), where)
    opening = path.pins(path.capture)[-1].time
    bit_setup = -path.borrow_value("library setup time")
    lag = path.borrow_value("latency difference")
    result.add("least_high_ns", value, "ns", f"{path.start} -> {path.last.pin} {path.last.sense}: data at "
               f"{path.arrival:.4f} ns, W open at {opening:.4f} ns, setup {bit_setup:.4f} ns to W falling, which "
               f"lags CLK falling by {lag:+.4f} ns more than W rising lags CLK rising; checked by sweeping the "
               f"high phase")
    result.figures["least_high_bit"] = path.last.pin
    sweep_high(setup, array, corner, value)


def sweep_high(setup: Setup, array: str, corner: Corner, least: float) -> None:
    """Just below the least high phase the worst transfer misses by the shortfall, just above it every one is met."""
    below, above = round(least - SWEEP_NS, 4), round(least + SWEEP_NS, 4)
    found = run_sta(setup, array, corner, "sweep", highs=f"{below} {above}")
    where = f"{array} {corner.name} sweep"
    slacks = {}
    for width in (below, above):
        paths = parse_paths(section(found, f"capture {width}", where), where)
        if len(paths) != 1 or paths[0].slack is None:
            raise TimingError(f"{where}: no worst capture path at a high phase of {width} ns")
        slacks[width] = paths[0].slack
    if abs(slacks[below] + SWEEP_NS) > SAME_NS or slacks[above] < -SAME_NS / 3:
        raise TimingError(f"{where}: the worst capture slack is {slacks[below]:.4f} ns at {below} ns and "
                          f"{slacks[above]:.4f} ns at {above} ns, not -{SWEEP_NS} and 0 about {least:.4f} ns")


def energy_figures(setup: Setup, array: str, corner: Corner, netlist: Netlist, result: Result) -> None:
    inputs = {bit for port in netlist.inputs for bit in netlist.bits(port)}
    leakage = []
    for case in ("write", "read"):
        found, drivers = activities(case, netlist.nets, PERIOD_NS, HIGH_NS)
        folder = setup.work / array / corner.name
        folder.mkdir(parents=True, exist_ok=True)
        script = folder / f"{case}_activity.tcl"
        script.write_text(activity_script(found, drivers, inputs))
        reports = run_sta(setup, array, corner, "power", name=f"power_{case}", activities=script.resolve())
        where = f"{array} {corner.name} {case}"
        check_activities(section(reports, "activities", where), found, drivers, PERIOD_NS, where)
        power = parse_power(section(reports, "power", where), where)
        caps = parse_net_caps(section(reports, "input_nets", where), where)
        missing = sorted(inputs - set(caps))
        if missing:
            raise TimingError(f"{where}: no capacitance reported for {', '.join(missing)}")
        energy = energy_pj(power, caps, found, corner.vdd, PERIOD_NS, where)
        result.add(f"energy_{case}_pj", energy, "pJ", f"{power['internal'] * PERIOD_NS * 1e3:.4f} pJ internal, "
                   f"{energy - power['internal'] * PERIOD_NS * 1e3:.4f} pJ switching with the input nets, leakage of "
                   f"{power['leakage'] * 1e6:.4f} uW not included")
        leakage.append(power["leakage"])
    result.figures.update(leakage_uw=round(max(leakage) * 1e6, 6), input_slew_ns=INPUT_SLEW_NS, q_load_pf=Q_LOAD_PF,
                          period_ns=PERIOD_NS)


def measure(setup: Setup, array: str, corner: Corner) -> Result:
    netlist = read_netlist(setup.blocks / array / f"{array}.v", array)
    result = Result(array, corner.name)
    timing_figures(setup, array, corner, netlist, result)
    energy_figures(setup, array, corner, netlist, result)
    missing = [name for name in FIGURES if name not in result.figures]
    if missing:
        raise TimingError(f"{array} {corner.name}: no {', '.join(missing)}")
    return result


def run(arrays: list[str], setup: Setup, jobs: int = 3) -> list[Result]:
    for array in arrays:
        require_file(setup.blocks / array / f"{array}.odb", "routed database")
        require_file(setup.blocks / array / f"{array}.v", "netlist")
    for corner in CORNERS:
        require_file(setup.kit_lib(corner), "kit Liberty")
        require_file(setup.project_lib(corner), "project Liberty")
    require_tool("openroad")
    require_tool("sta")
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        list(pool.map(lambda array: extract(setup, array), arrays))
        tasks = [(array, corner) for array in arrays for corner in CORNERS]
        return list(pool.map(lambda task: measure(setup, *task), tasks))


def path_delay(array: str, corner: str, from_pin: str, from_edge: str, to_pin: str, to_edge: str,
               setup: Setup | None = None) -> float:
    """STA delay of one edge of the routed array, with the same input slew and Q load as the figures.

    The SPEF is extracted first when it is missing or older than the routed database. Pins are
    ports (RA[0]) or instance pins (word1_read5/OE), and edges are rise or fall. The latest
    path between the two edges is taken, whichever word it passes. Without a setup the folders
    are those of the build, relative to the working directory.
    """
    setup = setup or Setup.from_environment(Path("build/block"), Path("build/lib"), Path("build/array_timing"))
    chosen = [item for item in CORNERS if item.name == corner]
    if not chosen:
        raise TimingError(f"no corner {corner}")
    if from_edge not in ("rise", "fall") or to_edge not in ("rise", "fall"):
        raise TimingError(f"edges are rise or fall, not {from_edge} and {to_edge}")
    spef, odb = setup.spef(array), setup.blocks / array / f"{array}.odb"
    if not spef.is_file() or (odb.is_file() and odb.stat().st_mtime > spef.stat().st_mtime):
        extract(setup, array)
    name = re.sub(r"\W+", "_", f"edge_{from_pin}_{from_edge}_{to_pin}_{to_edge}")
    found = run_sta(setup, array, chosen[0], "edge", name=name,
                    from_pin=from_pin, from_edge=from_edge, to_pin=to_pin, to_edge=to_edge)
    where = f"{array} {corner} {from_pin} {from_edge} -> {to_pin} {to_edge}"
    paths = [path for path in parse_paths(section(found, "edge", where), where)
             if path.first.pin == from_pin and path.first.sense == from_edge
             and path.last.pin == to_pin and path.last.sense == to_edge]
    path = worst(paths, lambda path: path.arrival, f"{where} paths")
    return path.arrival - path.first.time


# results

def write_json(results: list[Result], path: Path) -> dict:
    data: dict = {}
    for result in results:
        data.setdefault(result.array, {})[result.corner] = result.figures
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=2, sort_keys=True) + "\n")
    return data


TABLE_ROWS = (("read_access_ns", "Read access, RA to Q (ns)"),
              ("clk_to_q_ns", "CLK to Q, written and read at once (ns)"),
              ("setup_we_ns", "Setup of WE to CLK rising (ns)"),
              ("setup_wa_ns", "Setup of WA to CLK rising (ns)"),
              ("setup_d_ns", "Setup of D to CLK rising (ns)"),
              ("least_high_ns", "CLK high phase of the capture (ns)"),
              ("energy_write_pj", "Energy of a write (pJ)"),
              ("energy_read_pj", "Energy of a read (pJ)"))


def table(data: dict, run_name: str) -> str:
    """The figures as an RST simple table, the arrays side by side and both corners under each."""
    arrays = list(data)
    corners = [corner.name for corner in CORNERS]
    for array in arrays:
        for corner in corners:
            missing = [name for name, _ in TABLE_ROWS if name not in data[array].get(corner, {})]
            if missing:
                raise TimingError(f"{array} {corner}: no {', '.join(missing)} to tabulate")
    rows = [(text, [data[array][corner][name] for array in arrays for corner in corners]) for name, text in TABLE_ROWS]
    return array_table(f".. Generated by ``python -m exlatch.array.timing`` from {run_name}.", arrays, corners, rows)


def array_table(comment: str, arrays: list[str], corners: list[str], rows: list[tuple[str, list[float]]]) -> str:
    """An RST simple table under a comment, the arrays side by side and the corners under each."""
    label = max(len(text) for text, _ in rows)
    width = max([len(corner) for corner in corners] + [(len(array) - 1) // len(corners) for array in arrays])
    span = len(corners) * width + 2 * (len(corners) - 1)
    rule = "  ".join(["=" * label] + ["=" * width] * (len(corners) * len(arrays)))
    lines = [comment, "", rule,
             "  ".join(["Array".ljust(label)] + [array.ljust(span) for array in arrays]).rstrip(),
             "  ".join(["-" * label] + ["-" * span] * len(arrays)),
             "  ".join(["Corner".ljust(label)] + [corner.ljust(width) for _ in arrays for corner in corners]).rstrip(),
             rule]
    for text, values in rows:
        lines.append("  ".join([text.ljust(label)] + [f"{value:.3f}".ljust(width) for value in values]).rstrip())
    lines.append(rule)
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="exlatch.array.timing", description=__doc__)
    parser.add_argument("arrays", nargs="*", help="routed arrays under --blocks")
    parser.add_argument("--blocks", type=Path, default=Path("build/block"))
    parser.add_argument("--lib", type=Path, default=Path("build/lib"), help="the project's built Liberty")
    parser.add_argument("--out", type=Path, default=Path("build/array_timing"))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--table", type=Path, help="also write the figures as an RST table to this file")
    parser.add_argument("--run", help="the run that the table states it was generated from")
    arguments = parser.parse_args(argv)

    if arguments.table and not arguments.run:
        parser.error("--table needs --run to name the run the figures come from")
    if not arguments.arrays and not arguments.table:
        parser.error("name at least one array, or give --table to tabulate the last figures")
    setup = Setup.from_environment(arguments.blocks, arguments.lib, arguments.out)
    summary = arguments.out / "timing.json"
    try:
        if arguments.arrays:
            print(f"timing: {len(arguments.arrays)} arrays at {len(CORNERS)} corners, "
                  f"parasitics from OpenRCX with {rules_model(setup.rules)}")
            print(f"timing: inputs at {INPUT_SLEW_NS} ns slew, each Q loaded with {Q_LOAD_PF} pF besides its read "
                  f"drivers and wire, CLK of {PERIOD_NS} ns with {HIGH_NS} ns high")
            results = run(arguments.arrays, setup, arguments.jobs)
            for result in results:
                print("\n".join(result.lines))
            data = write_json(results, summary)
            print(f"timing: wrote {summary}")
        else:
            if not summary.is_file():
                raise TimingError(f"no {summary} to tabulate")
            data = json.loads(summary.read_text())
        if arguments.table:
            arguments.table.write_text(table(data, arguments.run))
            print(f"timing: wrote {arguments.table}")
    except TimingError as error:
        print(f"exlatch.array.timing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
