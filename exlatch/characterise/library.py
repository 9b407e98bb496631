"""Characterise cells at each corner in a pool of ngspice runs and gather their tables."""

from __future__ import annotations

import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from exlatch.characterise import cells, runs, tables
from exlatch.characterise.corners import Corner

NS, PF = 1e-9, 1e-12

# A timer reads setup, hold and pulse width between table points, and at a capture boundary the cell turns from
# working to failing within a fraction of a ps, so each stated figure is the search's limit plus this guard.
GUARD_NS = 0.002
GUARD_SHARE = 0.01


def guarded(limit_ns: float) -> float:
    """A setup, hold or pulse width as stated: later, and so harder to meet, by the guard."""
    return limit_ns + GUARD_NS + GUARD_SHARE * abs(limit_ns)


@dataclass
class Table:
    slews: tuple
    loads: tuple | None
    values: list


@dataclass
class ArcTables:
    related: str
    pin: str
    timing_type: str
    sense: str
    cell_rise: Table
    rise_transition: Table
    cell_fall: Table
    fall_transition: Table
    rise_power: Table
    fall_power: Table


@dataclass
class DisableTables:
    related: str
    pin: str
    sense: str
    cell_rise: Table
    rise_transition: Table
    cell_fall: Table
    fall_transition: Table


@dataclass
class Constraint:
    timing_type: str
    data: str
    clock: str
    rise: Table
    fall: Table


@dataclass
class CellFigures:
    cell: str
    corner: Corner
    kind: cells.Kind
    capacitance: dict = field(default_factory=dict)
    arcs: list = field(default_factory=list)
    constraints: list = field(default_factory=list)
    pulses: dict = field(default_factory=dict)
    leakage: list = field(default_factory=list)
    disables: list = field(default_factory=list)


def run_task(task: tuple):
    """Run one measurement; a module-level function so that the pool can send it to a process."""
    what, setup, *rest = task
    if what == "delay":
        arc, slew, loads = rest
        return runs.arc_row(setup, arc, slew, loads)
    if what == "energy":
        arc, slew, loads = rest
        return runs.arc_row(setup, arc, slew, loads, energy=True)
    if what == "window":
        window, related, constrained, load = rest
        return runs.window_limits(setup, window, related, constrained, load)
    if what == "pulse":
        pulse, slew, load = rest
        return runs.pulse_limit(setup, pulse, slew, load)
    if what == "charge":
        (charge,) = rest
        return runs.pin_charge(setup, charge)
    if what == "leakage":
        (state,) = rest
        return runs.leakage(setup, state)
    if what == "disable":
        disable, slew = rest
        return runs.disable_timing(setup, disable, slew)
    raise ValueError(f"unknown task {what}")


def worst_capacitance(found: list[tuple[str, bool, float]]) -> dict[str, dict[str, float]]:
    """Greatest charge over swing of each pin, for rising and falling edges and for both."""
    pins = {}
    for pin, rising, farads in found:
        entry = pins.setdefault(pin, {"rise": 0.0, "fall": 0.0})
        key = "rise" if rising else "fall"
        entry[key] = max(entry[key], farads)
    for entry in pins.values():
        entry["capacitance"] = max(entry["rise"], entry["fall"])
    return pins


def slowest(values: list[float]) -> float:
    """The largest of several measurements of one figure."""
    if not values:
        raise ValueError("no measurement to pick from")
    return max(values)


def constraint_loads(kind: cells.Kind) -> tuple[float, ...]:
    """Output loads in farads at which a kind's constraints and pulse widths are searched.

    The light load serves every kind; a storage output's load is part of the capture, so it is also searched at the
    most that the library lets that output drive."""
    return (runs.LIGHT_LOAD,) + tuple(sorted({output.max_load_pf * PF for output in kind.storage_outputs}))


class Characteriser:
    """Every cell at every corner: a first round of tasks, then the rows that bends add."""

    def __init__(self, names, corners, extracted: Path, work: Path, root: Path, jobs: int, log=print):
        self.names, self.corners, self.jobs, self.log = names, corners, jobs, log
        self.setups = {}
        for corner in corners:
            for name in names:
                kind = cells.kind_of(name)
                self.setups[corner.name, name] = runs.Setup(corner, extracted / f"{name}.spice", name, kind, root,
                                                            work / corner.name / name)
        self.base_slews = tuple(slew * NS for slew in tables.SLEWS_NS)
        self.base_loads = tuple(load * PF for load in tables.LOADS_PF)
        self.constraint_slews = tuple(slew * NS for slew in tables.CONSTRAINT_SLEWS_NS)
        self.results = {}
        self.axes = {}
        # related and constrained slews of the constraint tables, and the slews of the pulse tables
        self.constraint_axes = {}
        self.pulse_axes = {}

    def first_round(self):
        for key, setup in self.setups.items():
            kind = setup.kind
            self.axes[key] = (self.base_slews, self.base_loads)
            for arc in kind.arcs:
                for slew in self.base_slews:
                    yield key, ("delay", setup, arc, slew, list(self.base_loads))
                    yield key, ("energy", setup, arc, slew, list(self.base_loads))
            self.constraint_axes[key] = (self.constraint_slews, self.constraint_slews)
            self.pulse_axes[key] = self.constraint_slews
            for load in constraint_loads(kind):
                for window in cells.windows(kind):
                    for related in self.constraint_slews:
                        for constrained in self.constraint_slews:
                            yield key, ("window", setup, window, related, constrained, load)
                for pulse in kind.pulses:
                    for slew in self.constraint_slews:
                        yield key, ("pulse", setup, pulse, slew, load)
            for charge in kind.charges:
                yield key, ("charge", setup, charge)
            for state in kind.states:
                yield key, ("leakage", setup, state)
            for disable in kind.disables:
                for slew in self.base_slews:
                    yield key, ("disable", setup, disable, slew)

    def second_round(self, key):
        """Rows and columns that the bends of the first round's delays ask for."""
        setup = self.setups[key]
        slews, loads = self.axes[key]
        delays = []
        for arc in setup.kind.arcs:
            delays.append([[self.results[key, "delay", arc, slew][load][0] for load in loads]
                           for slew in slews])
        added_slews, added_loads = tables.added_points(delays, tuple(s / NS for s in slews), tuple(c / PF for c in loads))
        if not added_slews and not added_loads:
            return
        new_slews = tuple(sorted(set(slews) | {slew * NS for slew in added_slews}))
        new_loads = tuple(sorted(set(loads) | {load * PF for load in added_loads}))
        self.log(f"{key[1]} at {key[0]}: delays bend, adding slews {added_slews} ns and loads {added_loads} pF")
        self.axes[key] = (new_slews, new_loads)
        for arc in setup.kind.arcs:
            for slew in new_slews:
                wanted = list(new_loads) if slew not in slews else [load for load in new_loads if load not in loads]
                if wanted:
                    yield key, ("delay", setup, arc, slew, wanted)

    def constraint_round(self, key):
        """Rows and columns that the bends of the first round's constraints and pulse widths ask for."""
        setup = self.setups[key]
        related_axis, constrained_axis = self.constraint_axes[key]
        found = [[[self.limit(key, window, related, constrained, side) / NS
                   for constrained in constrained_axis] for related in related_axis]
                 for window in cells.windows(setup.kind) for side in (0, 1)]
        added_related, added_constrained = tables.added_points(
            found, tuple(s / NS for s in related_axis), tuple(s / NS for s in constrained_axis), tables.CONSTRAINT_BEND_NS)
        pulse_slews = self.pulse_axes[key]
        widths = [[[self.width(key, pulse, slew) / NS] for slew in pulse_slews] for pulse in setup.kind.pulses]
        added_pulses, _ = tables.added_points(widths, tuple(s / NS for s in pulse_slews), (0.0,),
                                              tables.CONSTRAINT_BEND_NS)
        if added_related or added_constrained or added_pulses:
            self.log(f"{key[1]} at {key[0]}: constraints bend, adding related slews {added_related} ns, "
                     f"constrained slews {added_constrained} ns and pulse slews {added_pulses} ns")
        new_related = tuple(sorted(set(related_axis) | {slew * NS for slew in added_related}))
        new_constrained = tuple(sorted(set(constrained_axis) | {slew * NS for slew in added_constrained}))
        self.constraint_axes[key] = (new_related, new_constrained)
        new_pulses = tuple(sorted(set(pulse_slews) | {slew * NS for slew in added_pulses}))
        self.pulse_axes[key] = new_pulses
        for load in constraint_loads(setup.kind):
            for window in cells.windows(setup.kind):
                for related in new_related:
                    for constrained in new_constrained:
                        if related not in related_axis or constrained not in constrained_axis:
                            yield key, ("window", setup, window, related, constrained, load)
            for pulse in setup.kind.pulses:
                for slew in new_pulses:
                    if slew not in pulse_slews:
                        yield key, ("pulse", setup, pulse, slew, load)

    def run(self):
        start = time.monotonic()
        count = 0
        pool = ProcessPoolExecutor(max_workers=self.jobs)
        try:
            waiting = {}
            # first-round tasks still out, by cell and by the round that follows them
            first_left = {}
            for key, task in self.first_round():
                waiting[pool.submit(run_task, task)] = (key, task, 1)
                group = self.follow_up(task[0])
                if group:
                    first_left[key, group] = first_left.get((key, group), 0) + 1
            while waiting:
                done, _ = wait(waiting, return_when=FIRST_COMPLETED)
                for future in done:
                    key, task, round_number = waiting.pop(future)
                    self.store(key, task, future.result())
                    count += 1
                    group = self.follow_up(task[0])
                    if group and round_number == 1:
                        first_left[key, group] -= 1
                        if first_left[key, group] == 0:
                            more = self.second_round(key) if group == "delays" else self.constraint_round(key)
                            for again, extra in more:
                                waiting[pool.submit(run_task, extra)] = (again, extra, 2)
        finally:
            # drop queued runs once one has failed
            pool.shutdown(wait=True, cancel_futures=True)
        self.log(f"characterised {len(self.names)} cells at {len(self.corners)} corners: "
                 f"{count} measurements in {time.monotonic() - start:.0f} s")
        return {key: self.figures(key) for key in self.setups}

    def limit(self, key, window, related: float, constrained: float, side: int) -> float:
        """Setup (side 0) or hold (side 1) of a data edge: the latest over the searched loads."""
        return slowest([self.results[key, "window", window, related, constrained, load][side]
                        for load in constraint_loads(self.setups[key].kind)])

    def width(self, key, pulse, slew: float) -> float:
        """Least pulse width: the widest over the searched loads."""
        return slowest([self.results[key, "pulse", pulse, slew, load]
                        for load in constraint_loads(self.setups[key].kind)])

    @staticmethod
    def follow_up(what: str) -> str:
        """The second round that a first-round task feeds, if any."""
        return {"delay": "delays", "window": "constraints", "pulse": "constraints"}.get(what, "")

    def store(self, key, task, result):
        what, setup, *rest = task
        if what in ("delay", "energy"):
            arc, slew, loads = rest
            row = self.results.setdefault((key, what, arc, slew), {})
            for load, values in zip(loads, result):
                row[load] = values
        elif what == "window":
            window, related, constrained, load = rest
            self.results[key, what, window, related, constrained, load] = result
        elif what == "pulse":
            pulse, slew, load = rest
            self.results[key, what, pulse, slew, load] = result
        elif what == "disable":
            item, slew = rest
            self.results[key, what, item, slew] = result
        else:
            self.results[key, what, rest[0]] = result

    def figures(self, key) -> CellFigures:
        corner_name, name = key
        setup = self.setups[key]
        kind = setup.kind
        slews, loads = self.axes[key]
        figures = CellFigures(name, setup.corner, kind)

        # pin capacitances in pF
        found = []
        for charge in kind.charges:
            for pin, farads in self.results[key, "charge", charge].items():
                rising = charge.rising[charge.pins.index(pin)]
                found.append((pin, rising, farads / PF))
        figures.capacitance = worst_capacitance(found)

        # delay, transition and energy tables in ns and pJ
        grouped = {}
        for arc in kind.arcs:
            grouped.setdefault((arc.related, arc.pin, arc.timing_type, arc.sense), {})[arc.output_rising] = arc
        for (related, pin, timing_type, sense), edges in grouped.items():
            def delay_table(arc, column):
                return Table(tuple(s / NS for s in slews), tuple(c / PF for c in loads),
                             [[self.results[key, "delay", arc, slew][load][column] / NS for load in loads]
                              for slew in slews])

            def energy_table(arc):
                return Table(tuple(s / NS for s in self.base_slews), tuple(c / PF for c in self.base_loads),
                             [[self.results[key, "energy", arc, slew][load][0] / PF for load in self.base_loads]
                              for slew in self.base_slews])
            rise, fall = edges[True], edges[False]
            figures.arcs.append(ArcTables(related, pin, timing_type, sense,
                                          delay_table(rise, 0), delay_table(rise, 1),
                                          delay_table(fall, 0), delay_table(fall, 1),
                                          energy_table(rise), energy_table(fall)))

        # constraints and pulse widths in ns, setup before hold
        related_axis, constrained_axis = self.constraint_axes[key]
        groups = {}
        for window in cells.windows(kind):
            for side, race in enumerate((window.setup, window.hold)):
                groups.setdefault((race.kind, race.data, race.clock), {})[race.data_rising] = (window, side)
        for (kind_name, data, clock), edges in sorted(groups.items(), key=lambda item: item[0][0] != "setup"):
            closing = "falling" if dict(edges[True][0].setup.clock_edge)[clock] == 0 else "rising"

            def constraint(window, side):
                return Table(tuple(s / NS for s in related_axis), tuple(s / NS for s in constrained_axis),
                             [[guarded(self.limit(key, window, related, constrained, side) / NS)
                               for constrained in constrained_axis] for related in related_axis])
            figures.constraints.append(Constraint(f"{kind_name}_{closing}", data, clock,
                                                  constraint(*edges[True]), constraint(*edges[False])))
        pulse_slews = self.pulse_axes.get(key, ())
        for pulse in kind.pulses:
            figures.pulses.setdefault(pulse.clock, []).append(
                [self.width(key, pulse, slew) / NS for slew in pulse_slews])
        for clock, rows in figures.pulses.items():
            figures.pulses[clock] = Table(tuple(s / NS for s in pulse_slews), None,
                                          [guarded(slowest([row[index] for row in rows]))
                                           for index in range(len(pulse_slews))])

        # disable delays and transitions in ns, over the input slew alone
        releases = {}
        for disable in kind.disables:
            releases.setdefault((disable.related, disable.pin, disable.sense), {})[disable.from_low] = disable
        for (related, pin, sense), edges in releases.items():
            def disable_table(disable, column):
                return Table(tuple(s / NS for s in self.base_slews), None,
                             [self.results[key, "disable", disable, slew][column] / NS for slew in self.base_slews])
            rise, fall = edges[True], edges[False]
            figures.disables.append(DisableTables(related, pin, sense, disable_table(rise, 0), disable_table(rise, 1),
                                                  disable_table(fall, 0), disable_table(fall, 1)))

        # leakage in pW
        figures.leakage = [(state.when, self.results[key, "leakage", state] * 1e12) for state in kind.states]
        return figures
