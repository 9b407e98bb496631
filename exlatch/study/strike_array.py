"""The slice's least charge on the clock gate's latch node, tried on the whole extracted array."""

from __future__ import annotations

import argparse
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from exlatch.array.skew import node
from exlatch.characterise import measure
from exlatch.characterise.corners import Corner, CornerError, corner_named, kit_root, model_lines, osdi_lines
from exlatch.characterise.ngspice import RunError, run_text, subckt_ports
from exlatch.study import qcrit, strike
from exlatch.study.guard import Simulator, with_ports

NS = 1e-9

# the first cycle loads the data flip-flops, and the strike lands in the second
FIRST_RISE = strike.CLOCK_RISES
SECOND_RISE = FIRST_RISE + strike.PERIOD
STOP = SECOND_RISE + strike.PERIOD
MARGIN = 0.03
NODE = "m"
TIME = "early"


class ArrayCheckError(RuntimeError):
    """A run of the whole array that gave no verdict."""


@dataclass(frozen=True)
class Trial:
    """One run of the whole array: the charge on the latch node of one unaddressed word."""

    netlist: Path
    array: str
    corner: Corner
    word: int
    start: float
    push_down: bool
    charge_fc: float
    folder: Path


def latch_net(word: int) -> str:
    return f"xword{word}_gate_{NODE}"


def deck(trial: Trial, ports: list[str], root: Path) -> str:
    """Two cycles that write the neighbouring word while the struck word keeps alternate bits."""
    vdd = trial.corner.vdd
    half = strike.CLOCK_EDGE / 2
    clock = ["0 0"]
    for rise in (FIRST_RISE, SECOND_RISE):
        fall = rise + strike.HIGH_PHASE
        clock += [f"{rise - half:.4e} 0", f"{rise + half:.4e} {vdd:g}", f"{fall - half:.4e} {vdd:g}",
                  f"{fall + half:.4e} 0"]
    written = trial.word ^ 1
    lines = [f"* {trial.charge_fc:g} fC on {latch_net(trial.word)} of {trial.array} at {trial.corner.name}",
             *model_lines(trial.corner, root), f".include {trial.netlist.resolve()}",
             ".option klu method=gear reltol=1e-3 noopiter",
             f"vdd_supply VDD 0 {vdd:g}", "vss_supply VSS 0 0", f"v_clk clk 0 pwl({' '.join(clock)})",
             f"v_we we 0 {vdd:g}"]
    bits = 0
    for port in ports:
        match = re.fullmatch(r"(WA|D|RA)\[(\d+)\]", port)
        if not match:
            continue
        bus, bit = match[1], int(match[2])
        level = {"WA": written >> bit & 1, "D": 1 - strike.stored(bit), "RA": 0}[bus]
        bits += bus == "D"
        lines.append(f"v_{node(port)} {node(port)} 0 {level * vdd:g}")
    nodes = [port if port in ("VDD", "VSS") else node(port) for port in ports[:-1]]
    lines.append(f"xarray {' '.join(nodes)} struck {trial.array}")

    # every word holds 0 but the struck one, which holds the slice's alternate bits
    text = trial.netlist.read_text(errors="replace")
    stored = sorted(set(re.findall(r"\b(xword(\d+)_bit(\d+)_x)\b", text)))
    if not any(int(word) == trial.word for _, word, _ in stored):
        raise ArrayCheckError(f"{trial.netlist}: {trial.array} has no bits of word {trial.word}")
    lines += [f".ic v(xarray.{name})={strike.stored(int(bit)) * vdd if int(word) == trial.word else 0:g}"
              for name, word, bit in stored]

    rise, fall = qcrit.PULSES[""]
    points = " ".join(f"{moment:.6e} {current:.6e}"
                      for moment, current in qcrit.pulse_points(trial.charge_fc, rise, fall, trial.start))
    lines.append(f"istrike {'struck 0' if trial.push_down else '0 struck'} pwl(0 0 {points})")
    saves = " ".join(f"v(xarray.stored_n{trial.word}_{bit})" for bit in range(bits))
    lines += [".control", *osdi_lines(root), "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=9", f"tran 1p {STOP:.4e} 0 {strike.MAX_STEP:.3e}", f"wrdata array.txt {saves}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def kept(wave: measure.Waveforms, word: int, bits: int, vdd: float) -> bool:
    """True when every bit of the struck word ends within half the supply of what it held."""
    for bit in range(bits):
        level = 1 - strike.stored(bit)
        if abs(wave[f"v(xarray.stored_n{word}_{bit})"][-1] - level * vdd) > 0.5 * vdd:
            return False
    return True


def run_trial(trial: Trial) -> bool:
    ported = with_ports(trial.netlist, trial.array, [latch_net(trial.word)], trial.folder)
    ports = subckt_ports(ported, trial.array)
    if ports[-1].lower() != latch_net(trial.word):
        raise ArrayCheckError(f"{trial.netlist}: {trial.array} has no net {latch_net(trial.word)}")
    run_text(deck(replace(trial, netlist=ported), ports, kit_root()), trial.folder, "array")
    wave = measure.read_wrdata(trial.folder / "array.txt", f"{trial.folder}/array")
    bits = sum(bool(re.fullmatch(r"D\[\d+\]", port)) for port in ports)
    return kept(wave, trial.word, bits, trial.corner.vdd)


def verdict(least_fc: float, kept_below: bool, kept_above: bool) -> tuple[bool, str]:
    """The array must keep the word below the slice's least charge and lose it above."""
    below, above = least_fc * (1 - MARGIN), least_fc * (1 + MARGIN)
    words = {True: "kept", False: "corrupted"}
    text = (f"{below:.3f} fC: word {words[kept_below]}, {above:.3f} fC: word {words[kept_above]}")
    return kept_below and not kept_above, text


def slice_least(array: str, netlists: dict[str, Path], corner: Corner, folder: Path) -> tuple[int, float, float, bool]:
    """The slice's word, least charge, strike time and sense for the latch node of the unaddressed word."""
    simulator = Simulator.from_corner(corner)
    found = strike.build_slice(array, netlists, simulator, folder)
    quiet = {word: strike.quiet_run(found, simulator, word, folder) for word in strike.WORDS}
    times = strike.strike_times(strike.opening(quiet["addressed"], simulator.vdd))
    name = f"gate_{NODE}"
    search = next(task for task in strike.searches(found, simulator, quiet, times, folder)
                  if task.node == name and task.word == "unaddressed")
    part = next(part for part in search.parts if part.when == TIME)
    [result] = strike.perform(replace(search, parts=(part,)))
    print(f"slice of {array}: {strike.progress(result)}", flush=True)
    return found.wire_word, result.charge_fc, part.times[0], part.senses[0]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="exlatch.study.strike_array", description=__doc__)
    parser.add_argument("array", help="array with build/extracted/ARRAY.spice")
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--limits", type=Path, default=Path("signoff/exlatch.limits.toml"))
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--work", type=Path, default=Path("build/strike_array"))
    arguments = parser.parse_args(argv)

    try:
        corner = corner_named(arguments.limits, arguments.corner)
        kind = strike.kind_of(arguments.array)
        names = [*strike.cells_of(kind), arguments.array]
        netlists = {name: arguments.extracted / f"{name}.spice" for name in names}
        folder = arguments.work / arguments.array / corner.name
        word, least, start, push_down = slice_least(arguments.array, netlists, corner, folder / "slice")

        # both whole-array runs at once
        trials = [Trial(netlists[arguments.array], arguments.array, corner, word,
                        start + SECOND_RISE - FIRST_RISE, push_down, least * share, folder / label)
                  for label, share in (("below", 1 - MARGIN), ("above", 1 + MARGIN))]
        print(f"strike_array: {latch_net(word)} of {arguments.array} at {corner.name}, struck at "
              f"{trials[0].start / NS:.3f} ns with {least * (1 - MARGIN):.3f} and {least * (1 + MARGIN):.3f} fC", flush=True)
        with ProcessPoolExecutor(max_workers=2) as pool:
            kept_below, kept_above = pool.map(run_trial, trials)
    except (CornerError, RunError, ArrayCheckError, strike.StrikeError, measure.MeasureError) as error:
        print(f"exlatch.study.strike_array: {error}", file=sys.stderr)
        return 1

    agrees, text = verdict(least, kept_below, kept_above)
    print(f"strike_array: {arguments.array} {corner.name} word {word}, slice {least:.3f} fC; {text}: "
          f"{'agrees' if agrees else 'DIFFERS'} within {MARGIN:.0%}")
    return 0 if agrees else 1


if __name__ == "__main__":
    sys.exit(main())
