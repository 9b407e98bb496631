"""Layout path rule."""

from __future__ import annotations

from dataclasses import dataclass

LCLAYOUT = "lclayout"
DRAW = "draw"


@dataclass
class Choice:
    path: str
    reason: str


def choose(drawn_width_um: float, lclayout_width_um: float | None, failure: str | None,
           refused: list[str]) -> Choice:
    """Pick lclayout's layout unless it failed, its pins are refused, or the drawn one is narrower.

    A failure is lclayout's own reason, such as a routing that used up its
    iteration count. Widths are compared to the nanometre.
    """
    if failure:
        return Choice(DRAW, f"lclayout gave no layout: {failure}")
    if lclayout_width_um is None:
        return Choice(DRAW, "lclayout gave no width")
    if refused:
        return Choice(DRAW, f"lclayout's layout ({lclayout_width_um:.2f} um) leaves no Via1 landing "
                            f"on pin {', '.join(refused)}")
    if round(lclayout_width_um * 1000) > round(drawn_width_um * 1000):
        return Choice(DRAW, f"lclayout's layout is {lclayout_width_um:.2f} um wide, "
                            f"the drawn one {drawn_width_um:.2f} um")
    return Choice(LCLAYOUT, f"lclayout's layout is {lclayout_width_um:.2f} um wide, "
                            f"the drawn one {drawn_width_um:.2f} um")
