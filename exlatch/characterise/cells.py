"""What is measured on each kind of cell: arcs, races, pulses, leakage states and pin charges."""

from __future__ import annotations

import re
from dataclasses import dataclass, field

Vector = dict[str, int]


@dataclass(frozen=True)
class Arc:
    related: str
    pin: str
    timing_type: str
    sense: str
    output_rising: bool
    path: tuple
    edge: tuple

    @property
    def name(self) -> str:
        return f"{self.related}_{self.pin}_{'rise' if self.output_rising else 'fall'}"


@dataclass(frozen=True)
class Race:
    """Data and clock edges a given time apart; the cell must end with the output at `level`."""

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

    @property
    def name(self) -> str:
        return f"{self.kind}_{self.data}_{'rise' if self.data_rising else 'fall'}"


@dataclass(frozen=True)
class Pulse:
    """A high pulse on the clock that must write the new value."""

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

    @property
    def name(self) -> str:
        sense = "rise" if self.rising[0] else "fall"
        return f"charge_{self.pins[0]}_{sense}_{'switching' if self.switching else 'still'}"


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
    output: str
    arcs: tuple
    races: tuple = ()
    pulses: tuple = ()
    charges: tuple = ()
    states: tuple = ()
    # input pins that draw energy from the supply while the output stands still
    quiet: tuple = ()
    pairs: dict = field(default_factory=dict)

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
    races = (
        Race("setup", "D", "W", True, (vector(0, 1),), frozen({"D": 1}), closes, "Q_N", 0, False),
        Race("setup", "D", "W", False, (vector(1, 1),), frozen({"D": 0}), closes, "Q_N", 1, False),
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
    return Kind("latch", ("D", "W", "W_N"), "Q_N", arcs, races, pulses, charges, states,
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
    return Kind("celem", ("A", "B"), "Y", tuple(arcs), charges=tuple(charges), states=states)


def kind_of(cell: str) -> Kind:
    if re.fullmatch(r"exl_gglatch_d\d+_1", cell):
        return latch()
    if cell == "exl_celem2_1":
        return celem()
    raise KeyError(f"no characterisation is defined for {cell}")
