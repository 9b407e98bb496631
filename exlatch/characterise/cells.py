"""What is measured on each kind of cell: arcs, races, pulses, leakage states and pin charges."""

from __future__ import annotations

import re
from dataclasses import dataclass, field

Vector = dict[str, int]

# greatest load of an output in pF, the kit's own for single-drive cells
MAX_LOAD_PF = 0.3
# A bit's Q_N is its storage node, and every capture slows as its load grows, so Q_N may drive one read driver
# (about 6 fF) and its wire, and no more.
BIT_MAX_LOAD_PF = 0.01


@dataclass(frozen=True)
class Output:
    pin: str
    function: str
    # condition under which the pin floats, for a three-state output
    three_state: str = ""
    max_load_pf: float = MAX_LOAD_PF
    # the output is the storage node, so its load is part of every capture
    storage: bool = False


@dataclass(frozen=True)
class Arc:
    related: str
    pin: str
    timing_type: str
    sense: str
    output_rising: bool
    path: tuple
    edge: tuple
    # the output floats before the edge, switched to the other rail and let go just before it
    released: bool = False

    @property
    def name(self) -> str:
        return f"{self.related}_{self.pin}_{'rise' if self.output_rising else 'fall'}"


@dataclass(frozen=True)
class Disable:
    """An enable edge that lets go of a three-state output held at mid-rail; cell_rise when it was pulling low."""

    related: str
    pin: str
    sense: str
    from_low: bool
    path: tuple
    edge: tuple

    @property
    def name(self) -> str:
        return f"disable_{self.related}_{self.pin}_{'rise' if self.from_low else 'fall'}"


@dataclass(frozen=True)
class Race:
    """Data and clock edges a given time apart; the cell must end with the output at `level`.

    An output that holds must stand still throughout; one that moves is timed from the edge of `launch`
    ("data" or "clock")."""

    kind: str
    data: str
    clock: str
    data_rising: bool
    path: tuple
    data_edge: tuple
    clock_edge: tuple
    pin: str
    level: int
    holds: bool
    launch: str = ""

    @property
    def name(self) -> str:
        return f"{self.kind}_{self.data}_{'rise' if self.data_rising else 'fall'}"

    @property
    def launch_edge(self) -> tuple[str, bool]:
        """Pin and direction of the edge that the output's delay is timed from."""
        if self.launch == "data":
            return self.data, self.data_rising
        if self.launch == "clock":
            return self.clock, dict(self.clock_edge)[self.clock] == 1
        raise ValueError(f"{self.name}: an output that moves needs launch 'data' or 'clock', not {self.launch!r}")


@dataclass(frozen=True)
class Window:
    """The setup and hold races of one data edge, which share one stimulus and expect opposite levels."""

    setup: Race
    hold: Race

    @property
    def name(self) -> str:
        return f"window_{self.setup.data}_{'rise' if self.setup.data_rising else 'fall'}"


@dataclass(frozen=True)
class Pulse:
    """A high pulse on the clock that must write the new value; the output is timed from the rising clock."""

    clock: str
    path: tuple
    on: tuple
    off: tuple
    pin: str
    level: int

    @property
    def name(self) -> str:
        return f"pulse_{self.clock}_writes_{self.level}"


@dataclass(frozen=True)
class Charge:
    """One edge of an input, with or without the output moving."""

    pins: tuple
    rising: tuple
    switching: bool
    path: tuple
    edge: tuple
    # tells apart charges that differ only in the levels of the other pins
    label: str = ""

    @property
    def name(self) -> str:
        sense = "rise" if self.rising[0] else "fall"
        return (f"charge_{self.pins[0]}_{sense}_{'switching' if self.switching else 'still'}"
                + (f"_{self.label}" if self.label else ""))


@dataclass(frozen=True)
class State:
    when: str
    path: tuple

    @property
    def name(self) -> str:
        return "leakage_" + re.sub(r"\W+", "_", self.when.replace("!", "n")).strip("_")


@dataclass(frozen=True)
class Kind:
    """A family of cells with the same pins and behaviour."""

    name: str
    inputs: tuple
    outputs: tuple
    arcs: tuple
    races: tuple = ()
    pulses: tuple = ()
    charges: tuple = ()
    states: tuple = ()
    # input pins that draw energy from the supply while the output stands still
    quiet: tuple = ()
    pairs: dict = field(default_factory=dict)
    disables: tuple = ()

    @property
    def output_pins(self) -> tuple:
        return tuple(output.pin for output in self.outputs)

    @property
    def storage_outputs(self) -> tuple:
        return tuple(output for output in self.outputs if output.storage)

    def start(self, arc: Arc) -> int:
        return 0 if arc.output_rising else 1


def frozen(vector: Vector) -> tuple:
    return tuple(sorted(vector.items()))


def latch_vector(data: int, enable: int) -> tuple:
    return frozen({"D": data, "W": enable, "W_N": 1 - enable})


def latch() -> Kind:
    """Guard-gate bit: transparent while W is high, W_N its complement."""
    vector = latch_vector
    opens, closes = frozen({"W": 1, "W_N": 0}), frozen({"W": 0, "W_N": 1})
    store_zero = (vector(0, 1), vector(0, 0), vector(1, 0))
    store_one = (vector(1, 1), vector(1, 0), vector(0, 0))
    arcs = (
        Arc("D", "Q_N", "combinational", "negative_unate", False, (vector(0, 1),), frozen({"D": 1})),
        Arc("D", "Q_N", "combinational", "negative_unate", True, (vector(1, 1),), frozen({"D": 0})),
        Arc("W", "Q_N", "rising_edge", "non_unate", False, store_zero, opens),
        Arc("W", "Q_N", "rising_edge", "non_unate", True, store_one, opens),
    )
    # Q_N follows D while W is high, so setup is timed from D
    races = (
        Race("setup", "D", "W", True, (vector(0, 1),), frozen({"D": 1}), closes, "Q_N", 0, False, "data"),
        Race("setup", "D", "W", False, (vector(1, 1),), frozen({"D": 0}), closes, "Q_N", 1, False, "data"),
        Race("hold", "D", "W", True, (vector(0, 1),), frozen({"D": 1}), closes, "Q_N", 1, True),
        Race("hold", "D", "W", False, (vector(1, 1),), frozen({"D": 0}), closes, "Q_N", 0, True),
    )
    pulses = (
        Pulse("W", store_zero, opens, closes, "Q_N", 0),
        Pulse("W", store_one, opens, closes, "Q_N", 1),
    )
    charges = (
        Charge(("D",), (True,), True, (vector(0, 1),), frozen({"D": 1})),
        Charge(("D",), (True,), False, (vector(0, 0),), frozen({"D": 1})),
        Charge(("D",), (False,), True, (vector(1, 1),), frozen({"D": 0})),
        Charge(("D",), (False,), False, (vector(1, 0),), frozen({"D": 0})),
        Charge(("W", "W_N"), (True, False), True, store_zero, opens),
        Charge(("W", "W_N"), (True, False), False, (vector(0, 1), vector(0, 0)), opens),
        Charge(("W", "W_N"), (False, True), False, (vector(0, 1),), closes),
    )
    states = (
        State("!D&W&!W_N", (vector(0, 1),)),
        State("D&W&!W_N", (vector(1, 1),)),
        State("!D&!W&W_N&Q_N", (vector(0, 1), vector(0, 0))),
        State("D&!W&W_N&Q_N", store_zero),
        State("!D&!W&W_N&!Q_N", store_one),
        State("D&!W&W_N&!Q_N", (vector(1, 1), vector(1, 0))),
    )
    output = Output("Q_N", "IQN", max_load_pf=BIT_MAX_LOAD_PF, storage=True)
    return Kind("latch", ("D", "W", "W_N"), (output,), arcs, races, pulses, charges, states,
                quiet=(Charge(("W", "W_N"), (True, False), False, (vector(0, 1), vector(0, 0)), opens),
                       Charge(("W", "W_N"), (False, True), False, (vector(0, 1),), closes)),
                pairs={"W_N": "W"})


def celem_vector(a: int, b: int) -> tuple:
    return frozen({"A": a, "B": b})


def celem() -> Kind:
    """Inverting C-element: Y falls when A and B are high, rises when both are low, holds otherwise."""
    vector = celem_vector
    arcs = []
    charges = []
    for pin, other in (("A", "B"), ("B", "A")):
        def at(mine, theirs):
            return frozen({pin: mine, other: theirs})
        arcs += [
            Arc(pin, "Y", "combinational", "negative_unate", False, (at(0, 0), at(0, 1)), frozen({pin: 1})),
            Arc(pin, "Y", "combinational", "negative_unate", True, (at(1, 1), at(1, 0)), frozen({pin: 0})),
        ]
        charges += [
            Charge((pin,), (True,), True, (at(0, 0), at(0, 1)), frozen({pin: 1})),
            Charge((pin,), (True,), False, (at(0, 0),), frozen({pin: 1})),
            Charge((pin,), (False,), True, (at(1, 1), at(1, 0)), frozen({pin: 0})),
            Charge((pin,), (False,), False, (at(1, 1),), frozen({pin: 0})),
        ]
    states = (
        State("!A&!B", (vector(0, 0),)),
        State("A&B", (vector(1, 1),)),
        State("A&!B&Y", (vector(0, 0), vector(1, 0))),
        State("A&!B&!Y", (vector(1, 1), vector(1, 0))),
        State("!A&B&Y", (vector(0, 0), vector(0, 1))),
        State("!A&B&!Y", (vector(1, 1), vector(0, 1))),
    )
    return Kind("celem", ("A", "B"), (Output("Y", "IQ"),), tuple(arcs), charges=tuple(charges), states=states)


def gate_vector(clock: int, enable: int) -> tuple:
    return frozen({"CLK": clock, "EN": enable})


def wcgate() -> Kind:
    """Latch-based clock gate: EN is latched while CLK is low, GCLK is CLK and the latched EN."""
    vector = gate_vector
    rise, fall = frozen({"CLK": 1}), frozen({"CLK": 0})
    arcs = (
        Arc("CLK", "GCLK", "combinational", "positive_unate", True, (vector(0, 1),), rise),
        Arc("CLK", "GCLK", "combinational", "positive_unate", False, (vector(0, 1), vector(1, 1)), fall),
    )
    # GCLK follows CLK, so a race that lets it rise is timed from CLK
    races = (
        Race("setup", "EN", "CLK", True, (vector(0, 0),), frozen({"EN": 1}), rise, "GCLK", 1, False, "clock"),
        Race("setup", "EN", "CLK", False, (vector(0, 1),), frozen({"EN": 0}), rise, "GCLK", 0, True),
        Race("hold", "EN", "CLK", True, (vector(0, 0),), frozen({"EN": 1}), rise, "GCLK", 0, True),
        Race("hold", "EN", "CLK", False, (vector(0, 1),), frozen({"EN": 0}), rise, "GCLK", 1, False, "clock"),
    )
    charges = (
        Charge(("CLK",), (True,), True, (vector(0, 1),), rise),
        Charge(("CLK",), (True,), False, (vector(0, 0),), rise),
        Charge(("CLK",), (False,), True, (vector(0, 1), vector(1, 1)), fall),
        Charge(("CLK",), (False,), False, (vector(0, 0), vector(1, 0)), fall),
        Charge(("EN",), (True,), False, (vector(0, 0),), frozen({"EN": 1}), "open"),
        Charge(("EN",), (True,), False, (vector(0, 0), vector(1, 0)), frozen({"EN": 1}), "closed"),
        Charge(("EN",), (False,), False, (vector(0, 1),), frozen({"EN": 0}), "open"),
        Charge(("EN",), (False,), False, (vector(0, 1), vector(1, 1)), frozen({"EN": 0}), "closed"),
    )
    states = (
        State("!CLK&!EN", (vector(0, 0),)),
        State("!CLK&EN", (vector(0, 1),)),
        State("CLK&EN&GCLK", (vector(0, 1), vector(1, 1))),
        State("CLK&!EN&!GCLK", (vector(0, 0), vector(1, 0))),
        State("CLK&EN&!GCLK", (vector(0, 0), vector(1, 0), vector(1, 1))),
        State("CLK&!EN&GCLK", (vector(0, 1), vector(1, 1), vector(1, 0))),
    )
    return Kind("wcgate", ("CLK", "EN"), (Output("GCLK", "CLK & IQ"),), arcs, races, charges=charges, states=states)


def wldrv() -> Kind:
    """Word-line driver: W follows A, W_N is its complement."""
    low, high = frozen({"A": 0}), frozen({"A": 1})
    arcs = (
        Arc("A", "W", "combinational", "positive_unate", True, (low,), high),
        Arc("A", "W", "combinational", "positive_unate", False, (high,), low),
        Arc("A", "W_N", "combinational", "negative_unate", False, (low,), high),
        Arc("A", "W_N", "combinational", "negative_unate", True, (high,), low),
    )
    charges = (
        Charge(("A",), (True,), True, (low,), high),
        Charge(("A",), (False,), True, (high,), low),
    )
    states = (State("!A", (low,)), State("A", (high,)))
    return Kind("wldrv", ("A",), (Output("W", "A"), Output("W_N", "!A")), arcs, charges=charges, states=states)


def read_vector(data: int, enable: int) -> tuple:
    return frozen({"A": data, "OE": enable, "OE_N": 1 - enable})


def driven_vector(data: int, output: int) -> tuple:
    """Driver off with Z forced by a source, for the charge of the floating output."""
    return frozen({"A": data, "OE": 0, "OE_N": 1, "Z": output})


def rdrv() -> Kind:
    """Three-state read driver: Z is the complement of A while OE is high and OE_N low, and floats otherwise."""
    vector = read_vector
    on, off = frozen({"OE": 1, "OE_N": 0}), frozen({"OE": 0, "OE_N": 1})
    # Z left floating low or high by a driver that was then turned off, before A takes its new level
    parked_low = (vector(1, 1), vector(1, 0), vector(0, 0))
    parked_high = (vector(0, 1), vector(0, 0), vector(1, 0))
    arcs = (
        Arc("A", "Z", "combinational", "negative_unate", False, (vector(0, 1),), frozen({"A": 1})),
        Arc("A", "Z", "combinational", "negative_unate", True, (vector(1, 1),), frozen({"A": 0})),
        Arc("OE", "Z", "three_state_enable", "positive_unate", True, (vector(0, 0), vector(0, 0)), on, released=True),
        Arc("OE", "Z", "three_state_enable", "positive_unate", False, (vector(1, 0), vector(1, 0)), on, released=True),
    )
    disables = (
        Disable("OE", "Z", "negative_unate", True, (vector(1, 1),), off),
        Disable("OE", "Z", "negative_unate", False, (vector(0, 1),), off),
    )
    charges = [
        Charge(("A",), (True,), True, (vector(0, 1),), frozen({"A": 1})),
        Charge(("A",), (True,), False, (vector(0, 0),), frozen({"A": 1})),
        Charge(("A",), (False,), True, (vector(1, 1),), frozen({"A": 0})),
        Charge(("A",), (False,), False, (vector(1, 0),), frozen({"A": 0})),
        Charge(("OE", "OE_N"), (True, False), True, parked_low, on, "A0"),
        Charge(("OE", "OE_N"), (True, False), True, parked_high, on, "A1"),
        Charge(("OE", "OE_N"), (False, True), False, (vector(0, 1),), off, "A0"),
        Charge(("OE", "OE_N"), (False, True), False, (vector(1, 1),), off, "A1"),
    ]
    for data in (0, 1):
        charges += [
            Charge(("Z",), (True,), False, (driven_vector(data, 0),), frozen({"Z": 1}), f"A{data}"),
            Charge(("Z",), (False,), False, (driven_vector(data, 1),), frozen({"Z": 0}), f"A{data}"),
        ]
    states = (
        State("!A&OE&!OE_N", (vector(0, 1),)),
        State("A&OE&!OE_N", (vector(1, 1),)),
        State("!A&!OE&OE_N", (vector(0, 0),)),
        State("A&!OE&OE_N", (vector(1, 0),)),
    )
    return Kind("rdrv", ("A", "OE", "OE_N"), (Output("Z", "!A", three_state="!OE"),), arcs, charges=tuple(charges),
                states=states, pairs={"OE_N": "OE"}, disables=disables)


def windows(kind: Kind) -> tuple[Window, ...]:
    """Setup and hold races of a kind paired by data edge, in the order of their setup races."""
    pairs = {}
    for race in kind.races:
        pairs.setdefault((race.data, race.clock, race.data_rising), {})[race.kind] = race
    found = []
    for key, pair in pairs.items():
        if set(pair) != {"setup", "hold"}:
            raise ValueError(f"{kind.name}: the races of {key[0]} {'rising' if key[2] else 'falling'} are "
                             f"{', '.join(sorted(pair))}, not one setup and one hold")
        setup, hold = pair["setup"], pair["hold"]
        if (setup.path, setup.data_edge, setup.clock_edge, setup.pin) != (hold.path, hold.data_edge,
                                                                          hold.clock_edge, hold.pin):
            raise ValueError(f"{kind.name}: {setup.name} and {hold.name} do not share one stimulus")
        if setup.level == hold.level:
            raise ValueError(f"{kind.name}: {setup.name} and {hold.name} expect the same level")
        found.append(Window(setup, hold))
    return tuple(found)


def kind_of(cell: str) -> Kind:
    if re.fullmatch(r"exl_gglatch_d\d+_1", cell):
        return latch()
    if cell == "exl_celem2_1":
        return celem()
    if cell == "exl_wcgate_1":
        return wcgate()
    if cell == "exl_wldrv_1":
        return wldrv()
    if cell == "exl_rdrv_1":
        return rdrv()
    raise KeyError(f"no characterisation is defined for {cell}")
