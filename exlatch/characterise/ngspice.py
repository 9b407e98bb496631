"""ngspice decks and runs, one folder and one thread each."""

from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from exlatch.characterise.corners import Corner, model_lines, osdi_lines
from exlatch.characterise.stimulus import Stimulus

# lines of an ngspice log that void a run
FAILED = re.compile(r"^\s*(error|fatal)\b|timestep too small|singular matrix|could not find|no such vector|"
                    r"no such (command|device)|simulation\(s\) aborted|"
                    r"unknown (subckt|model|parameter)|measurement .* failed", re.IGNORECASE)

# prompt that ngspice prints before each command it reads from a pipe
PROMPT = re.compile(r"^ngspice \d+ -> ")


# switch that sets a floating output before an enable edge
PULL_OHMS = 100
PULL_EDGE = 20e-12


class RunError(RuntimeError):
    """An ngspice run that did not give its output."""


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    """Port order of a cell in an extracted netlist."""
    if not netlist.is_file():
        raise RunError(f"{cell}: no extracted netlist {netlist}; run signoff extract first")
    for line in netlist.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise RunError(f"{cell}: {netlist} has no .subckt {cell}")


def internal_nets(netlist: Path, cell: str) -> list[str]:
    """Nets of a flat extracted cell that are not its ports."""
    ports = set(subckt_ports(netlist, cell))
    nets = set()
    inside = False
    for line in netlist.read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "x":
            nets.update(word for word in words[1:5])
        elif inside and keyword[0] in "cr":
            nets.update(words[1:3])
    nets.discard("0")
    return sorted(net for net in nets if net not in ports and "=" not in net)


@dataclass
class Deck:
    """One transient of a cell, run once for each output load."""

    title: str
    corner: Corner
    netlist: Path
    cell: str
    stimulus: Stimulus
    stop: float
    max_step: float
    load_pin: str | None
    loads: list[float]
    saves: list[str]
    # other outputs, each loaded like the measured one
    outputs: tuple = ()
    options: str = "method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17"
    # pins held at a fixed voltage
    held: dict[str, float] = field(default_factory=dict)
    # outputs tied to a voltage through a switch for a while: (pin, volts, closes, opens)
    pulls: tuple = ()

    def text(self, root: Path) -> str:
        lines = self.circuit_lines(root)
        for index, load in enumerate(self.loads):
            if index:
                if self.load_pin is not None:
                    lines.append(f"alter cload {load:.6e}")
                lines += [f"alter cother_{pin} {load:.6e}" for pin in self.outputs]
            lines.append(f"tran {self.max_step:.4e} {self.stop:.6e} 0 {self.max_step:.4e}")
            lines.append(f"wrdata out{index}.txt {' '.join(self.saves)}")
        lines += ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def session_text(self, root: Path) -> str:
        """The circuit at the first load, with no analysis: a Session runs them one by one."""
        return "\n".join(self.circuit_lines(root) + [".endc", ".end"]) + "\n"

    def circuit_lines(self, root: Path) -> list[str]:
        ports = subckt_ports(self.netlist, self.cell)
        lines = [f"* {self.title}", *model_lines(self.corner, root), f".include {self.netlist.resolve()}",
                 f".option {self.options}", f"vdd_supply VDD 0 {self.corner.vdd:g}", "vss_supply VSS 0 0"]
        for pin in self.stimulus.initial:
            lines.append(f"v_{pin} {pin} 0 pwl({self.stimulus.pwl(pin, self.corner.vdd)})")
        lines += [f"v_{pin} {pin} 0 {volts:g}" for pin, volts in self.held.items()]
        lines.append(f"xcell {' '.join(ports)} {self.cell}")
        for pin, volts, closes, opens in self.pulls:
            edge = PULL_EDGE
            lines += [f"vpull_level_{pin} pull_level_{pin} 0 {volts:g}",
                      f"vpull_control_{pin} pull_control_{pin} 0 pwl(0 0 {closes:.6e} 0 {closes + edge:.6e} 1 "
                      f"{opens - edge:.6e} 1 {opens:.6e} 0)",
                      f"spull_{pin} {pin} pull_level_{pin} pull_control_{pin} 0 pull_switch"]
        if self.pulls:
            lines.append(f".model pull_switch sw(vt=0.5 vh=0 ron={PULL_OHMS:g} roff=1e12)")
        if self.load_pin is not None:
            lines.append(f"cload {self.load_pin} 0 {self.loads[0]:.6e}")
        for pin in self.outputs:
            lines.append(f"cother_{pin} {pin} 0 {self.loads[0]:.6e}")

        lines += [".control", *osdi_lines(root), "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                  "option numdgt=9"]
        return lines


@dataclass
class OperatingPoint:
    """A DC solution of a cell from given input levels and starting guesses."""

    title: str
    corner: Corner
    netlist: Path
    cell: str
    levels: dict[str, int]
    guesses: dict[str, float]
    saves: list[str]

    def text(self, root: Path) -> str:
        ports = subckt_ports(self.netlist, self.cell)
        lines = [f"* {self.title}", *model_lines(self.corner, root), f".include {self.netlist.resolve()}",
                 f"vdd_supply VDD 0 {self.corner.vdd:g}", "vss_supply VSS 0 0"]
        lines += [f"v_{pin} {pin} 0 {level * self.corner.vdd:g}" for pin, level in self.levels.items()]
        lines.append(f"xcell {' '.join(ports)} {self.cell}")
        lines += [f".nodeset v({net})={volts:.6g}" for net, volts in self.guesses.items()]
        lines += [".control", *osdi_lines(root), "set num_threads=1", "option numdgt=9", "op",
                  *(f"print {save}" for save in self.saves), "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"


def run_text(text: str, folder: Path, name: str) -> Path:
    """Run one deck as NAME.sp in a folder with one ngspice thread; any ngspice error fails the run."""
    if shutil.which("ngspice") is None:
        raise RunError(f"{folder}/{name}: ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    if result.returncode != 0:
        raise RunError(f"{folder}/{name}: ngspice stopped with status {result.returncode}")
    for line in log.read_text(errors="replace").splitlines():
        if FAILED.search(line):
            raise RunError(f"{folder}/{name}: {line.strip()}")
    return folder


def run(deck, folder: Path, root: Path) -> Path:
    """Run a deck in a fresh folder and return the folder."""
    if folder.exists():
        shutil.rmtree(folder)
    return run_text(deck.text(root), folder, "deck")


class Session:
    """One ngspice process fed through its pipe, which reads the models once and runs many transients of a deck.

    Each transient gets new input waveforms and writes its own file into the session's folder."""

    def __init__(self, deck: Deck, folder: Path, root: Path):
        if shutil.which("ngspice") is None:
            raise RunError(f"{folder}: ngspice is not on PATH")
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        self.deck, self.folder, self.count = deck, folder, 0
        (folder / "deck.sp").write_text(deck.session_text(root))
        self.log = (folder / "deck.log").open("w")
        self.process = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                        env=dict(os.environ, OMP_NUM_THREADS="1"))
        try:
            self.send([], "loading the deck")
        except RunError:
            self.close(kill=True)
            raise

    def __enter__(self) -> "Session":
        return self

    def __exit__(self, kind, error, trace) -> None:
        self.close(kill=error is not None)

    def transient(self, stimulus: Stimulus, stop: float, name: str) -> Path:
        """Run one transient with new waveforms on every input of the deck, and return its wrdata file."""
        vdd = self.deck.corner.vdd
        missing = set(self.deck.stimulus.initial) - set(stimulus.initial)
        if missing:
            raise RunError(f"{self.folder}/{name}: no waveform for {', '.join(sorted(missing))}")
        lines = [f"alter @v_{pin}[pwl] = [ {stimulus.pwl(pin, vdd)} ]" for pin in self.deck.stimulus.initial]
        lines += [f"tran {self.deck.max_step:.4e} {stop:.6e} 0 {self.deck.max_step:.4e}",
                  f"wrdata {name}.txt {' '.join(self.deck.saves)}", "destroy all"]
        self.send(lines, name)
        return self.folder / f"{name}.txt"

    def send(self, commands: list[str], what: str) -> None:
        """Send commands and read the output up to a marker; any line that voids a run fails it."""
        self.count += 1
        marker = f"exlatch_mark_{self.count}"
        try:
            self.process.stdin.write("".join(f"{command}\n" for command in commands + [f"echo {marker}"]))
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError):
            raise RunError(f"{self.folder}: ngspice stopped before {what}") from None
        failure = None
        for line in self.process.stdout:
            self.log.write(line)
            text = PROMPT.sub("", line.rstrip("\n")).strip()
            if text == marker:
                break
            if failure is None and FAILED.search(text):
                failure = text
        else:
            raise RunError(f"{self.folder}: ngspice stopped during {what}")
        if failure is not None:
            raise RunError(f"{self.folder}/{what}: {failure}")

    def close(self, kill: bool = False) -> None:
        if kill and self.process.poll() is None:
            self.process.kill()
        try:
            if self.process.poll() is None:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            self.log.write(self.process.stdout.read())
        except (BrokenPipeError, ValueError):
            pass
        status = self.process.wait()
        self.log.close()
        if status != 0 and not kill:
            raise RunError(f"{self.folder}: ngspice stopped with status {status}")


def printed(folder: Path, names: list[str]) -> dict[str, float]:
    """Values that an operating-point run printed as 'name = value'."""
    text = (folder / "deck.log").read_text(errors="replace") if (folder / "deck.log").is_file() else ""
    values = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.IGNORECASE | re.MULTILINE)
        if not match:
            raise RunError(f"{folder}: ngspice printed no {name}")
        try:
            values[name] = float(match.group(1))
        except ValueError:
            raise RunError(f"{folder}: {name} = {match.group(1)} is not a number") from None
    return values
