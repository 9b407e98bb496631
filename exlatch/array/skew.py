"""Word-line skew in an extracted array."""

from __future__ import annotations

import argparse
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from exlatch.characterise import measure
from exlatch.characterise.corners import Corner, CornerError, kit_root, model_lines, osdi_lines, read_corners
from exlatch.characterise.ngspice import RunError, run_text, subckt_ports
from exlatch.pending import PendingError, judged, listed_keys

# the same limit as the word-line driver's own tables
SKEW_LIMIT_PS = 10.0
PENDING_PREFIX = "skew:"

# write pulses of the first and the last word, in ns
CLOCK_RAMP_NS = 0.05
PULSES_NS = ((0.3, 1.3), (2.3, 3.3))
ADDRESS_CHANGE_NS = 1.4
STOP_NS = 4.0
MAX_STEP_PS = 5


class SkewError(ValueError):
    """A waveform or netlist that cannot give the skew."""


@dataclass(frozen=True)
class Skew:
    array: str
    corner: str
    word: int
    edge: str
    w_ns: float
    w_n_ns: float

    @property
    def after_ps(self) -> float:
        """W_N's 50% crossing after W's; negative where W_N leads."""
        return (self.w_n_ns - self.w_ns) * 1e3

    @property
    def late(self) -> bool:
        return abs(self.after_ps) > SKEW_LIMIT_PS

    @property
    def key(self) -> str:
        return f"{PENDING_PREFIX}{self.array}/{self.corner}/word{self.word}/{self.edge}"


def node(port: str) -> str:
    return re.sub(r"\W", "_", port).lower().strip("_")


def stored_nodes(netlist: Path) -> list[str]:
    """The storage node X of every bit of an extracted array."""
    return sorted(set(re.findall(r"\b(xword\d+_bit\d+_x)\b", netlist.read_text(errors="replace"))))


def deck(netlist: Path, array: str, corner: Corner, words: list[int], root: Path) -> str:
    """One transient that writes the first and then the last word."""
    ports = subckt_ports(netlist, array)
    vdd = corner.vdd
    clock = ["0 0"]
    for rise, fall in PULSES_NS:
        clock += [f"{rise}n 0", f"{rise + CLOCK_RAMP_NS}n {vdd:g}", f"{fall}n {vdd:g}", f"{fall + CLOCK_RAMP_NS}n 0"]
    lines = [f"* word-line skew of {array} at {corner.name}", *model_lines(corner, root),
             f".include {netlist.resolve()}", ".option klu method=gear reltol=1e-3 rshunt=1e12",
             f"vdd_supply VDD 0 {vdd:g}", "vss_supply VSS 0 0", f"v_clk clk 0 pwl({' '.join(clock)})",
             f"v_we we 0 {vdd:g}"]

    missing = [port for port in ("CLK", "WE", "VDD", "VSS") if port not in ports]
    if missing or not any(port.startswith("WA[") for port in ports):
        raise SkewError(f"{netlist}: {array} has no {' or '.join(missing) or 'WA'} port")

    # address of the first word, then of the last; reads and data held low
    for port in ports:
        match = re.fullmatch(r"WA\[(\d+)\]", port)
        if match:
            first, last = (vdd * (word >> int(match[1]) & 1) for word in words)
            lines.append(f"v_{node(port)} {node(port)} 0 pwl(0 {first:g} {ADDRESS_CHANGE_NS}n {first:g} "
                         f"{ADDRESS_CHANGE_NS + CLOCK_RAMP_NS}n {last:g})")
        elif re.fullmatch(r"(RA|D)\[\d+\]", port):
            lines.append(f"v_{node(port)} {node(port)} 0 0")
    lines.append(f"xarray {' '.join(port if port in ('VDD', 'VSS') else node(port) for port in ports)} {array}")

    # hold every bit's storage node low through the operating point. A .nodeset left 36 of 64
    # high in the depth-4 array at the slow corner, and the stored bits load W and W_N. The
    # inner nodes of the disabled read drivers float at DC, so every node also gets 1 TOhm
    # to ground (rshunt); without it the operating point of the depth-2 array stopped on a
    # singular matrix at a node that moved with every change of the starting guesses.
    stored = stored_nodes(netlist)
    lines += [f".ic v(xarray.{name})=0" for name in stored]

    saves = " ".join(f"v(xarray.{net}{word})" for word in words for net in ("w", "w_n"))
    lines += [".control", *osdi_lines(root), "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=9", f"tran 1p {STOP_NS}n 0 {MAX_STEP_PS}p", f"wrdata skew.txt {saves}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def skews(wave: measure.Waveforms, array: str, corner: Corner, words: list[int]) -> list[Skew]:
    """W and W_N crossings of each word as its write opens and closes."""
    found = []
    level = corner.vdd / 2
    for word, (rise, fall) in zip(words, PULSES_NS):
        line, line_n = wave[f"v(xarray.w{word})"], wave[f"v(xarray.w_n{word})"]
        for edge, start, rising in (("opening", rise, True), ("closing", fall, False)):
            try:
                w = measure.crossing(wave.time, line, level, rising, after=start * 1e-9)
                w_n = measure.crossing(wave.time, line_n, level, not rising, after=start * 1e-9)
            except measure.MeasureError as error:
                raise SkewError(f"{array} {corner.name} word {word} {edge}: {error}") from None
            found.append(Skew(array, corner.name, word, edge, w * 1e9, w_n * 1e9))
    return found


def run_one(task: tuple) -> list[Skew]:
    netlist, array, corner, words, folder = task
    root = kit_root()
    run_text(deck(netlist, array, corner, words, root), folder, "skew")
    wave = measure.read_wrdata(folder / "skew.txt", f"{array} {corner.name}")
    return skews(wave, array, corner, words)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="exlatch.array.skew", description=__doc__)
    parser.add_argument("arrays", nargs="+", help="arrays, each with build/extracted/ARRAY.spice")
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--limits", type=Path, default=Path("signoff/exlatch.limits.toml"))
    parser.add_argument("--words", type=int, default=8, help="words of each array")
    parser.add_argument("--work", type=Path, default=Path("build/skew"))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    arguments = parser.parse_args(argv)

    # one ngspice run for each array and corner
    try:
        listed = {key for key in listed_keys(arguments.pending, PENDING_PREFIX)
                  if key.split("/")[0].removeprefix(PENDING_PREFIX) in arguments.arrays}
        corners = read_corners(arguments.limits)
        words = [0, arguments.words - 1]
        tasks = [(arguments.extracted / f"{array}.spice", array, corner, words,
                  arguments.work / array / corner.name) for array in arguments.arrays for corner in corners]
        for netlist, array, *_ in tasks:
            subckt_ports(netlist, array)
        with ProcessPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            results = [skew for found in pool.map(run_one, tasks) for skew in found]
    except (CornerError, PendingError, RunError, SkewError, measure.MeasureError) as error:
        print(f"exlatch.array.skew: {error}", file=sys.stderr)
        return 1

    # report every edge; a late edge fails unless it is listed as pending, and a listed one that passes fails
    lines, failed = verdicts(results, listed)
    print("\n".join(lines))
    print(f"{sum(not skew.late for skew in results)} of {len(results)} edges within {SKEW_LIMIT_PS:g} ps, "
          f"{failed} failing")
    return 1 if failed else 0


def verdicts(results: list[Skew], listed: set[str]) -> tuple[list[str], int]:
    items = [(skew.key, not skew.late, f"{skew.key}: W at {skew.w_ns:.4f} ns, W_N {skew.after_ps:+.1f} ps after it")
             for skew in results]
    return judged("skew", items, listed, f", within {SKEW_LIMIT_PS:g} ps but listed in signoff/pending")


if __name__ == "__main__":
    sys.exit(main())
