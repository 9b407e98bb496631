"""One measurement each: a delay row, an energy row, a constraint, a pulse, a leakage state, a pin charge."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from exlatch.characterise import measure, ngspice, search
from exlatch.characterise.cells import Arc, Charge, Disable, Kind, Pulse, Race, State, Window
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
WINDOW_STEPS = 12
LIGHT_LOAD = 0.001 * PF
START_SHARE = 0.1

# a race fails once its output is this share later than with the data well clear, or a standing output moves
# this share of the swing
PUSH_OUT_SHARE = 0.1
GLITCH_SHARE = 0.1

# search trials: first edge after the DC solution, walk step, data well clear of the clock, settling after the last
# edge; a trial judges levels and 50% crossings alone, so its time step may grow beyond MAX_STEP between edges
TRIAL_MAX_STEP = 100 * PS
TRIAL_LEAD = 0.3 * NS
TRIAL_STEP = 1 * NS
CLEAR = 1.5 * NS
SETTLE = 1 * NS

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

    def deck(self, title, stimulus, stop, load_pin, loads, saves, held=None, pulls=(),
             max_step=MAX_STEP) -> ngspice.Deck:
        # give every output that no source drives the measured pin's load
        held = dict(held or {})
        driven = set(stimulus.initial) | set(held)
        others = tuple(pin for pin in self.kind.output_pins if pin != load_pin and pin not in driven)
        return ngspice.Deck(f"{self.cell} {title} at {self.corner.name}", self.corner, self.netlist, self.cell,
                            stimulus, stop, max_step, None if load_pin in driven else load_pin, list(loads), saves,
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


@dataclass(frozen=True)
class Expected:
    """What a trial must do to an output: stand at `level` throughout, or move to it, timed from an edge."""

    pin: str
    level: int
    holds: bool
    launch: tuple = ()

    @classmethod
    def of_race(cls, race: Race) -> "Expected":
        return cls(race.pin, race.level, race.holds, () if race.holds else race.launch_edge)

    @classmethod
    def of_pulse(cls, pulse: Pulse) -> "Expected":
        return cls(pulse.pin, pulse.level, False, (pulse.clock, dict(pulse.on)[pulse.clock] == 1))


@dataclass(frozen=True)
class Seen:
    """What one trial did to an output: whether it ended right, and its delay or its largest move."""

    right: bool
    delay: float | None = None
    moved: float | None = None
    why: str = ""


def observe(run: str, expected: Expected, wave: measure.Waveforms, first: float, vdd: float) -> Seen:
    """Read one trial; `first` is the start of its first measured edge."""
    output = wave[f"v({expected.pin})"]
    level = expected.level
    if expected.holds:
        moved = measure.excursion([value for time, value in zip(wave.time, output) if time >= first], vdd, level)
        if not measure.settled(output, vdd, level):
            return Seen(False, moved=moved, why=f"{expected.pin} ends at {output[-1]:.3f} V, not at logic {level}")
        return Seen(True, moved=moved)

    check_start(run, wave, expected.pin, 1 - level, first, vdd)
    if not measure.settled(output, vdd, level):
        return Seen(False, why=f"{expected.pin} ends at {output[-1]:.3f} V, not at logic {level}")
    rising = level == 1
    try:
        edge = measure.crossing(wave.time, output, 0.5 * vdd, rising, first)
    except measure.MeasureError:
        return Seen(False, why=f"{expected.pin} never crosses half the supply")
    try:
        back = measure.crossing(wave.time, output, 0.5 * vdd, not rising, edge)
        return Seen(False, why=f"{expected.pin} crosses back through half the supply at {back:.4g} s")
    except measure.MeasureError:
        pass
    pin, pin_rising = expected.launch
    return Seen(True, delay=edge - measure.crossing(wave.time, wave[f"v({pin})"], 0.5 * vdd, pin_rising, first))


def judged(expected: Expected, seen: Seen, reference: float | None) -> bool:
    """True when an output stood within the glitch share, or moved no later than the push-out allows."""
    if not seen.right:
        return False
    if expected.holds:
        return seen.moved <= GLITCH_SHARE
    if reference is None or reference <= 0:
        raise measure.MeasureError(f"{expected.pin}: no positive reference delay to judge a push-out against")
    return seen.delay <= reference * (1 + PUSH_OUT_SHARE)


def trial_start(path: tuple) -> float:
    """Start of the first measured edge: after the DC solution, or a step after the walk's last vector."""
    return TRIAL_LEAD if len(path) == 1 else len(path) * TRIAL_STEP


def race_trial(window: Window, offset: float, related_slew: float, constrained_slew: float):
    """Stimulus with the data edge `offset` after the clock edge (50% points), its first edge start and its stop."""
    race = window.setup
    stimulus = walk([vector_of(vector) for vector in race.path], TRIAL_STEP, QUICK_SLEW)
    data_ramp, clock_ramp = ramp_of(constrained_slew), ramp_of(related_slew)
    first = trial_start(race.path)
    clock_time = first + max(0.5 * clock_ramp, 0.5 * data_ramp - offset)
    data_time = clock_time + offset
    for time, vector, slew in sorted([(data_time, race.data_edge, constrained_slew),
                                      (clock_time, race.clock_edge, related_slew)], key=lambda item: item[0]):
        stimulus.move(time, vector_of(vector), slew)
    stop = max(data_time + 0.5 * data_ramp, clock_time + 0.5 * clock_ramp) + SETTLE
    return stimulus, first, stop


class Trials:
    """Trials of one search in one ngspice session, each simulated once and read for every expectation."""

    def __init__(self, setup: Setup, name: str, title: str, make, expectations: tuple, pins: tuple, start: float,
                 load: float = LIGHT_LOAD):
        self.setup, self.make, self.expectations = setup, make, expectations
        self.run = f"{setup.folder.name}/{name}"
        self.seen = {}
        stimulus, _, stop = make(start)
        saves = [f"v({pin})" for pin in dict.fromkeys(pins)]
        self.deck = setup.deck(title, stimulus, stop, expectations[0].pin, [load], saves, max_step=TRIAL_MAX_STEP)
        self.folder = setup.folder / name
        self.session = None

    def __enter__(self) -> "Trials":
        self.session = ngspice.Session(self.deck, self.folder, self.setup.root)
        return self

    def __exit__(self, kind, error, trace) -> None:
        self.session.__exit__(kind, error, trace)

    def look(self, offset: float) -> list[Seen]:
        if offset not in self.seen:
            stimulus, first, stop = self.make(offset)
            label = f"trial{len(self.seen):02d}"
            wave = measure.read_wrdata(self.session.transient(stimulus, stop, label), f"{self.run}/{label}")
            self.seen[offset] = [observe(f"{self.run}/{label}", expected, wave, first, self.setup.corner.vdd)
                                 for expected in self.expectations]
        return self.seen[offset]


def load_label(load: float) -> str:
    """Run-name suffix of a search on an output load other than the light one."""
    return "" if load == LIGHT_LOAD else f"_{load / PF:.4g}pF"


def window_trials(setup: Setup, window: Window, related_slew: float, constrained_slew: float, name: str,
                  load: float = LIGHT_LOAD):
    """Trials of one data edge against the clock, and the data offset that is well clear of the clock."""
    reach = 0.5 * (ramp_of(related_slew) + ramp_of(constrained_slew)) + CLEAR

    def make(offset):
        return race_trial(window, offset, related_slew, constrained_slew)

    trials = Trials(setup, name, window.name, make, (Expected.of_race(window.setup), Expected.of_race(window.hold)),
                    (window.setup.pin, window.setup.data, window.setup.clock), -reach, load)
    return trials, reach


def window_limits(setup: Setup, window: Window, related_slew: float, constrained_slew: float,
                  load: float = LIGHT_LOAD) -> tuple[float, float]:
    """Setup and hold of one data edge with one load on the output, from one search whose trials serve both."""
    name = f"{window.name}_{related_slew / NS:.4g}ns_{constrained_slew / NS:.4g}ns{load_label(load)}"
    try:
        trials, reach = window_trials(setup, window, related_slew, constrained_slew, name, load)
        with trials:
            # reference delays with the data well clear, before the clock for setup and after it for hold
            references = [trials.look(offset)[index].delay for index, offset in ((0, -reach), (1, reach))]

            def trial(offset):
                return tuple(judged(expected, found, reference) for expected, found, reference
                             in zip(trials.expectations, trials.look(offset), references))

            found = search.window(trial, -reach, reach, WINDOW_STEPS, f"{setup.cell} {name}")
    except (SearchError, *FAILURES) as error:
        raise CharacteriseError(f"{setup.folder.name}/{name}: {error}") from None
    return -found.setup, found.hold


@dataclass(frozen=True)
class Checked:
    """One trial judged against its reference trial."""

    works: bool
    seen: Seen
    reference: Seen


def race_at(setup: Setup, window: Window, side: int, limit: float, related_slew: float, constrained_slew: float,
            name: str, load: float = LIGHT_LOAD) -> Checked:
    """The setup (side 0) or hold (side 1) race of a data edge tried at exactly a stated limit."""
    try:
        trials, reach = window_trials(setup, window, related_slew, constrained_slew, name, load)
        offset = -limit if side == 0 else limit
        with trials:
            reference = trials.look(-reach if side == 0 else reach)[side]
            seen = trials.look(offset)[side]
            return Checked(judged(trials.expectations[side], seen, reference.delay), seen, reference)
    except FAILURES as error:
        raise CharacteriseError(f"{setup.folder.name}/{name}: {error}") from None


def pulse_trial(pulse: Pulse, width: float, slew: float):
    """Stimulus of a clock pulse of a width (50% points) after the walk, its first edge start and its stop.

    A pulse narrower than its ramp turns back short of the rail."""
    stimulus = walk([vector_of(vector) for vector in pulse.path], TRIAL_STEP, QUICK_SLEW)
    stimulus.runts = True
    rise = trial_start(pulse.path) + 0.5 * ramp_of(slew)
    stimulus.move(rise, vector_of(pulse.on), slew)
    stimulus.move(rise + width, vector_of(pulse.off), slew)
    return stimulus, rise - 0.5 * ramp_of(slew), rise + width + 0.5 * ramp_of(slew) + SETTLE


def pulse_trials(setup: Setup, pulse: Pulse, slew: float, name: str, load: float = LIGHT_LOAD):
    """Trials of one pulse, and the width that is well clear of the shortest."""
    widest = ramp_of(slew) + CLEAR

    def make(width):
        return pulse_trial(pulse, width, slew)

    return (Trials(setup, name, pulse.name, make, (Expected.of_pulse(pulse),), (pulse.pin, pulse.clock), widest, load),
            widest)


def pulse_limit(setup: Setup, pulse: Pulse, slew: float, load: float = LIGHT_LOAD) -> float:
    """Least high pulse that writes the new value, with one load on the output, no later than the push-out allows."""
    name = f"{pulse.name}_{slew / NS:.4g}ns{load_label(load)}"
    try:
        trials, widest = pulse_trials(setup, pulse, slew, name, load)
        with trials:
            reference = trials.look(widest)[0].delay

            def works(width):
                return judged(trials.expectations[0], trials.look(width)[0], reference)

            return bisect(works, 0.0, widest, SEARCH_STEPS, f"{setup.cell} {name}").value
    except (SearchError, *FAILURES) as error:
        raise CharacteriseError(f"{setup.folder.name}/{name}: {error}") from None


def pulse_at(setup: Setup, pulse: Pulse, width: float, slew: float, name: str, load: float = LIGHT_LOAD) -> Checked:
    """A pulse tried at exactly a stated width."""
    try:
        trials, widest = pulse_trials(setup, pulse, slew, name, load)
        with trials:
            reference = trials.look(widest)[0]
            seen = trials.look(width)[0]
            return Checked(judged(trials.expectations[0], seen, reference.delay), seen, reference)
    except FAILURES as error:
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
