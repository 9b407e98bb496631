"""One measurement each: a delay row, an energy row, a constraint, a pulse, a leakage state, a pin charge."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from exlatch.characterise import measure, ngspice
from exlatch.characterise.cells import Arc, Charge, Disable, Kind, Pulse, Race, State
from exlatch.characterise.corners import Corner
from exlatch.characterise.search import SearchError, bisect
from exlatch.characterise.stimulus import Stimulus, StimulusError, ramp_of, walk

PS = 1e-12
NS = 1e-9
PF = 1e-12

# walking to a start state
QUICK_SLEW = 50 * PS
STEP = 2 * NS
SETTLE_PER_PF = 25 * NS
MAX_STEP = 20 * PS

# a released output is held from this share of a step before the input ramp until this share before it
PULL_SHARE = 0.8
LET_GO_SHARE = 0.1

# constraint and pulse searches
SEARCH_STEPS = 12
LIGHT_LOAD = 0.001 * PF
START_SHARE = 0.1
GLITCH_SHARE = 0.5

# three-state release: current shares that count as letting go and as let go, and the least enabled current
RELEASE_START_SHARE = 0.9
RELEASE_SHARE = 0.1
ON_CURRENT = 1e-6


class CharacteriseError(RuntimeError):
    """A measurement that did not give its figure."""


FAILURES = (measure.MeasureError, ngspice.RunError, StimulusError)


@dataclass(frozen=True)
class Setup:
    corner: Corner
    netlist: Path
    cell: str
    kind: Kind
    root: Path
    folder: Path

    def deck(self, title, stimulus, stop, load_pin, loads, saves, held=None, pulls=()) -> ngspice.Deck:
        # give every output that no source drives the measured pin's load
        held = dict(held or {})
        driven = set(stimulus.initial) | set(held)
        others = tuple(pin for pin in self.kind.output_pins if pin != load_pin and pin not in driven)
        return ngspice.Deck(f"{self.cell} {title} at {self.corner.name}", self.corner, self.netlist, self.cell,
                            stimulus, stop, MAX_STEP, None if load_pin in driven else load_pin, list(loads), saves,
                            others, held=held, pulls=tuple(pulls))


def step_for(load: float) -> float:
    return STEP + SETTLE_PER_PF * load / PF


def vector_of(items: tuple) -> dict[str, int]:
    return dict(items)


def arc_stimulus(arc: Arc, slew: float, load: float) -> tuple[Stimulus, float]:
    step = step_for(load)
    stimulus = walk([vector_of(vector) for vector in arc.path], step, QUICK_SLEW)
    edge = len(arc.path) * step
    stimulus.move(edge, vector_of(arc.edge), slew)
    return stimulus, edge


def waveforms(folder: Path, index: int, run: str) -> measure.Waveforms:
    return measure.read_wrdata(folder / f"out{index}.txt", run)


def check_start(run: str, wave: measure.Waveforms, pin: str, level: int, before: float, vdd: float) -> None:
    """Fail when the pin stands too far from its rail towards the other one; past its own rail is still its level."""
    volts = measure.value_at(wave.time, wave[f"v({pin})"], before)
    if (level * vdd - volts if level else volts) > START_SHARE * vdd:
        raise CharacteriseError(f"{run}: {pin} is at {volts:.3f} V before the edge, not at logic {level}")


def arc_row(setup: Setup, arc: Arc, slew: float, loads: list[float], energy: bool = False) -> list[tuple]:
    """Delay and output slew (or supply energy) at one input slew over several loads.

    The walk to the start state is timed for the heaviest load, so every load shares one deck."""
    vdd = setup.corner.vdd
    stimulus, edge = arc_stimulus(arc, slew, max(loads))
    ramp = ramp_of(slew)
    stop = edge + ramp + step_for(max(loads))
    what = "energy" if energy else "delay"
    run = f"{setup.folder.name}/{what}_{arc.name}_{slew / NS:.4g}ns"
    others = [pin for pin in setup.kind.output_pins if pin != arc.pin] if energy else []
    saves = ([f"v({arc.related})", f"v({arc.pin})"] + [f"v({pin})" for pin in others]
             + (["i(vdd_supply)"] if energy else []))
    try:
        # a released three-state output is switched to the other rail and let go just before the edge
        pulls = []
        if arc.released:
            ramp_start = edge - 0.5 * ramp
            pulls.append((arc.pin, (0 if arc.output_rising else 1) * vdd, ramp_start - PULL_SHARE * step_for(max(loads)),
                          ramp_start - LET_GO_SHARE * step_for(max(loads))))
        folder = ngspice.run(setup.deck(f"{what} {arc.name}", stimulus, stop, arc.pin, loads, saves, pulls=pulls),
                             setup.folder / run.split("/", 1)[1], setup.root)
        rows = []
        for index, load in enumerate(loads):
            wave = waveforms(folder, index, run)
            start = edge - 0.5 * ramp
            check_start(run, wave, arc.pin, 0 if arc.output_rising else 1, start, vdd)
            if energy:
                rows.append((internal_energy(wave, start, vdd, load, arc.output_rising, others),))
            else:
                source, target = wave[f"v({arc.related})"], wave[f"v({arc.pin})"]
                rising = dict(arc.edge)[arc.related] == 1
                # an output can cross before a slow input does, which is a negative delay
                rows.append((measure.delay(wave.time, source, target, vdd, rising, arc.output_rising, start,
                                           early=True),
                             measure.transition(wave.time, target, vdd, arc.output_rising, start)))
        return rows
    except FAILURES as error:
        raise CharacteriseError(f"{run}: {error}") from None


def supply_energy(wave: measure.Waveforms, start: float, vdd: float) -> float:
    """Energy drawn from VDD from a time to the end of the run, less the standing current at that time."""
    current = wave["i(vdd_supply)"]
    stop = wave.time[-1]
    standing = measure.value_at(wave.time, current, start)
    drawn = measure.integral(wave.time, current, start, stop) - standing * (stop - start)
    return -drawn * vdd


def internal_energy(wave: measure.Waveforms, start: float, vdd: float, load: float, rising: bool,
                    others: list[str]) -> float:
    """Supply energy of an edge less the charge put on each rising output's load.

    An edge that moves several outputs fires the internal_power group of each, so the energy is shared equally
    among the outputs that moved."""
    energy = supply_energy(wave, start, vdd) - (load * vdd * vdd if rising else 0.0)
    moved = 1
    for pin in others:
        before, after = measure.value_at(wave.time, wave[f"v({pin})"], start), wave[f"v({pin})"][-1]
        if round(before / vdd) != round(after / vdd):
            moved += 1
            if after > before:
                energy -= load * vdd * vdd
    return energy / moved


def race_works(setup: Setup, race: Race, offset: float, related_slew: float, constrained_slew: float,
               trial: str) -> bool:
    """One race: for setup the clock edge follows the data by offset, for hold the data follows the clock."""
    vdd = setup.corner.vdd
    step = step_for(LIGHT_LOAD)
    stimulus = walk([vector_of(vector) for vector in race.path], step, QUICK_SLEW)
    # leave room for the earliest data edge that the search can ask for
    base = len(race.path) * step + 2 * NS + ramp_of(related_slew) + ramp_of(constrained_slew) + 1.5 * NS
    data_time, clock_time = (base, base + offset) if race.kind == "setup" else (base + offset, base)
    for time, vector, slew in sorted([(data_time, race.data_edge, constrained_slew),
                                      (clock_time, race.clock_edge, related_slew)], key=lambda item: item[0]):
        stimulus.move(time, vector_of(vector), slew)
    first = min(data_time, clock_time) - ramp_of(max(related_slew, constrained_slew))
    stop = max(data_time, clock_time) + ramp_of(max(related_slew, constrained_slew)) + step
    run = f"{setup.folder.name}/{trial}"
    folder = ngspice.run(setup.deck(race.name, stimulus, stop, race.pin, [LIGHT_LOAD], [f"v({race.pin})"]),
                         setup.folder / trial, setup.root)
    wave = waveforms(folder, 0, run)
    output = wave[f"v({race.pin})"]
    if not measure.settled(output, vdd, race.level):
        return False
    if race.holds:
        after = [value for time, value in zip(wave.time, output) if time >= first]
        return measure.excursion(after, vdd, race.level) < GLITCH_SHARE
    return True


def race_limit(setup: Setup, race: Race, related_slew: float, constrained_slew: float) -> float:
    """Least setup or hold at which the race still stores (setup) or keeps (hold) the right value."""
    ramps = 0.5 * (ramp_of(related_slew) + ramp_of(constrained_slew))
    if race.kind == "setup":
        failing, working = -ramps - 0.3 * NS, ramps + 1.5 * NS
    else:
        failing, working = -ramps - 1.5 * NS, ramps + 0.5 * NS
    name = f"{race.name}_{related_slew / NS:.4g}ns_{constrained_slew / NS:.4g}ns"
    count = iter(range(1000))

    def works(offset):
        return race_works(setup, race, offset, related_slew, constrained_slew, f"{name}/trial{next(count):02d}")

    try:
        return bisect(works, failing, working, SEARCH_STEPS, f"{setup.cell} {name}").value
    except (SearchError, *FAILURES) as error:
        raise CharacteriseError(f"{setup.folder.name}/{name}: {error}") from None


def pulse_works(setup: Setup, pulse: Pulse, width: float, slew: float, trial: str) -> bool:
    vdd = setup.corner.vdd
    step = step_for(LIGHT_LOAD)
    stimulus = walk([vector_of(vector) for vector in pulse.path], step, QUICK_SLEW)
    rise = len(pulse.path) * step
    stimulus.move(rise, vector_of(pulse.on), slew)
    stimulus.move(rise + width, vector_of(pulse.off), slew)
    stop = rise + width + ramp_of(slew) + step
    folder = ngspice.run(setup.deck(pulse.name, stimulus, stop, pulse.pin, [LIGHT_LOAD], [f"v({pulse.pin})"]),
                         setup.folder / trial, setup.root)
    wave = waveforms(folder, 0, f"{setup.folder.name}/{trial}")
    return measure.settled(wave[f"v({pulse.pin})"], vdd, pulse.level)


def pulse_limit(setup: Setup, pulse: Pulse, slew: float) -> float:
    """Least high pulse that writes the new value; a ramp-limited pulse is stated as its ramp."""
    ramp = ramp_of(slew)
    shortest = ramp * 1.001
    name = f"{pulse.name}_{slew / NS:.4g}ns"
    count = iter(range(1000))

    def works(width):
        return pulse_works(setup, pulse, width, slew, f"{name}/trial{next(count):02d}")

    try:
        if works(shortest):
            return shortest
        return bisect(works, shortest, ramp + 1.5 * NS, SEARCH_STEPS, f"{setup.cell} {name}").value
    except (SearchError, *FAILURES) as error:
        raise CharacteriseError(f"{setup.folder.name}/{name}: {error}") from None


def pin_charge(setup: Setup, charge: Charge) -> dict[str, float]:
    """Capacitance of each moving pin: the charge its source gives over one quick edge, over the swing."""
    vdd = setup.corner.vdd
    step = step_for(LIGHT_LOAD)
    stimulus = walk([vector_of(vector) for vector in charge.path], step, QUICK_SLEW)
    edge = len(charge.path) * step
    stimulus.move(edge, vector_of(charge.edge), QUICK_SLEW)
    start = edge - ramp_of(QUICK_SLEW)
    stop = edge + step
    run = f"{setup.folder.name}/{charge.name}"
    saves = [f"i(v_{pin})" for pin in charge.pins]
    try:
        folder = ngspice.run(setup.deck(charge.name, stimulus, stop, setup.kind.output_pins[0], [LIGHT_LOAD],
                                        saves),
                             setup.folder / charge.name, setup.root)
        wave = waveforms(folder, 0, run)
        found = {}
        for pin in charge.pins:
            current = wave[f"i(v_{pin})"]
            standing = measure.value_at(wave.time, current, start)
            moved = measure.integral(wave.time, current, start, wave.time[-1]) - standing * (wave.time[-1] - start)
            found[pin] = abs(moved) / vdd
        return found
    except FAILURES as error:
        raise CharacteriseError(f"{run}: {error}") from None


def input_energy(setup: Setup, charge: Charge, slew: float) -> float:
    """Supply energy of an input edge that leaves the output standing."""
    vdd = setup.corner.vdd
    step = step_for(LIGHT_LOAD)
    stimulus = walk([vector_of(vector) for vector in charge.path], step, QUICK_SLEW)
    edge = len(charge.path) * step
    stimulus.move(edge, vector_of(charge.edge), slew)
    start = edge - 0.5 * ramp_of(slew)
    stop = edge + ramp_of(slew) + step
    name = f"energy_{charge.pins[0]}_{'rise' if charge.rising[0] else 'fall'}_{slew / NS:.4g}ns"
    run = f"{setup.folder.name}/{name}"
    try:
        pins = setup.kind.output_pins
        folder = ngspice.run(setup.deck(name, stimulus, stop, pins[0], [LIGHT_LOAD],
                                        [f"v({pin})" for pin in pins] + ["i(vdd_supply)"]),
                             setup.folder / name, setup.root)
        wave = waveforms(folder, 0, run)
        for pin in pins:
            if measure.excursion(wave[f"v({pin})"], vdd, round(wave[f"v({pin})"][0] / vdd)) > START_SHARE:
                raise CharacteriseError(f"{run}: {pin} moved on an edge that should leave it standing")
        return supply_energy(wave, start, vdd)
    except FAILURES as error:
        raise CharacteriseError(f"{run}: {error}") from None


def leakage(setup: Setup, state: State) -> float:
    """Power drawn from every source in a state: a transient reaches it, a DC solution from there measures it."""
    vdd = setup.corner.vdd
    path = [vector_of(vector) for vector in state.path]
    stimulus = walk(path, STEP, QUICK_SLEW)
    stop = len(path) * STEP + STEP
    nets = [f"xcell.{net}" for net in ngspice.internal_nets(setup.netlist, setup.cell)]
    pins = list(setup.kind.output_pins)
    run = f"{setup.folder.name}/{state.name}"
    try:
        folder = ngspice.run(setup.deck(state.name, stimulus, stop, pins[0], [LIGHT_LOAD],
                                        [f"v({net})" for net in nets + pins]),
                             setup.folder / state.name / "reach", setup.root)
        wave = waveforms(folder, 0, run)
        guesses = {net: wave[f"v({net})"][-1] for net in nets + pins}
        levels = path[-1]
        sources = ["vdd_supply"] + [f"v_{pin}" for pin in levels]
        point = ngspice.OperatingPoint(state.name, setup.corner, setup.netlist, setup.cell, levels, guesses,
                                       [f"i({source})" for source in sources])
        folder = ngspice.run(point, setup.folder / state.name / "dc", setup.root)
        currents = ngspice.printed(folder, [f"i({source})" for source in sources])
    except FAILURES as error:
        raise CharacteriseError(f"{run}: {error}") from None

    volts = {"vdd_supply": vdd, **{f"v_{pin}": level * vdd for pin, level in levels.items()}}
    power = -sum(volts[source] * currents[f"i({source})"] for source in sources)
    if power <= 0:
        raise CharacteriseError(f"{run}: leakage power {power:.3g} W is not positive")
    return power


def disable_timing(setup: Setup, disable: Disable, slew: float) -> tuple[float, float]:
    """Delay and transition of a three-state output letting go, at one input slew.

    A source holds the output at VDD/2 while the enables move to off. The delay runs from the 50% crossing of the
    related enable to the time when the current that the cell takes through the output has fallen to a tenth of
    its enabled value. The transition is the time that current takes to fall from 90% to 10% of its enabled
    value, at the last crossing of each level, and is written as measured because the slew derate is 1. The
    output's voltage is fixed, so neither figure depends on the load."""
    vdd = setup.corner.vdd
    step = step_for(LIGHT_LOAD)
    stimulus = walk([vector_of(vector) for vector in disable.path], step, QUICK_SLEW)
    edge = len(disable.path) * step + ramp_of(slew)
    stimulus.move(edge, vector_of(disable.edge), slew)
    start = edge - 0.5 * ramp_of(slew)
    stop = edge + ramp_of(slew) + step
    name = f"{disable.name}_{slew / NS:.4g}ns"
    run = f"{setup.folder.name}/{name}"
    saves = [f"v({disable.related})", f"i(v_{disable.pin})"]
    try:
        folder = ngspice.run(setup.deck(disable.name, stimulus, stop, disable.pin, [LIGHT_LOAD], saves,
                                        held={disable.pin: 0.5 * vdd}),
                             setup.folder / name, setup.root)
        wave = waveforms(folder, 0, run)

        # take the current into the cell, which ngspice gives as the source's current from its + node
        current = [-value for value in wave[f"i(v_{disable.pin})"]]
        on = measure.value_at(wave.time, current, start)
        pulling = on if disable.from_low else -on
        if pulling < ON_CURRENT:
            raise CharacteriseError(f"{run}: the driver does not pull {disable.pin} "
                                    f"{'low' if disable.from_low else 'high'} before the edge ({on:.3g} A in)")

        # measure the transition first, since the delay's own check would hide a current that rebounds
        transition = measure.release_transition(wave.time, current, start, RELEASE_START_SHARE, RELEASE_SHARE)
        rising = dict(disable.edge)[disable.related] == 1
        delay = measure.release(wave.time, wave[f"v({disable.related})"], current, vdd, rising, start, RELEASE_SHARE)
        return delay, transition
    except FAILURES as error:
        raise CharacteriseError(f"{run}: {error}") from None
