"""Word-line driver outputs in the committed libraries."""

from pathlib import Path

import pytest

from exlatch import netlists
from exlatch.liberty_tables import Liberty, LibertyError

ROOT = Path(__file__).resolve().parent.parent
LIBRARIES = {corner: ROOT / f"views/lib/exlatch_{corner}.lib" for corner in ("typ_1p20V_25C", "slow_1p08V_125C")}
SLEW_NS = 0.0966
# OE and OE_N of one word of the 8x8 array carry about 0.043 pF, more than the driver is sized for
ARRAY_LOAD_PF = 0.045
LOADS_PF = (netlists.WLDRV_LOAD_PF, ARRAY_LOAD_PF)
SKEW_LIMIT_PS = 10.0
CASES = ROOT / "tests/cases/drivers"


def skews_ps(path: Path, load_pf: float = netlists.WLDRV_LOAD_PF) -> dict[str, float]:
    """W_N's 50% crossing less W's, for A rising (W rises, W_N falls) and A falling."""
    liberty = Liberty(path)

    def delay(pin, table):
        return 1000 * liberty.interpolated("exl_wldrv_1", pin, "A", "combinational", table, (SLEW_NS, load_pf))

    return {"A rising": delay("W_N", "cell_fall") - delay("W", "cell_rise"),
            "A falling": delay("W_N", "cell_rise") - delay("W", "cell_fall")}


def late(skews: dict[str, float]) -> list[str]:
    return [f"{edge} {value:+.1f} ps" for edge, value in skews.items() if abs(value) > SKEW_LIMIT_PS]


@pytest.mark.parametrize("load_pf", LOADS_PF)
@pytest.mark.parametrize("corner", LIBRARIES)
def test_word_line_outputs_switch_together(corner, load_pf):
    skews = skews_ps(LIBRARIES[corner], load_pf)
    print(f"{corner} at {load_pf:g} pF: W_N after W "
          + ", ".join(f"{edge} {value:+.1f} ps" for edge, value in skews.items()))
    assert not late(skews), (f"{LIBRARIES[corner]} at {load_pf:g} pF: outputs apart by more than "
                             f"{SKEW_LIMIT_PS} ps: {late(skews)}")


@pytest.mark.parametrize("values, caught", [
    ({"A rising": 10.0, "A falling": -10.0}, []),
    ({"A rising": 10.1, "A falling": 0.0}, ["A rising +10.1 ps"]),
    ({"A rising": 0.0, "A falling": -10.1}, ["A falling -10.1 ps"]),
])
def test_skew_limit_just_past_in_both_senses(values, caught):
    print(f"{values} -> {caught}")
    assert late(values) == caught


def test_skew_reads_each_edge_from_its_own_table():
    # W rises in 100 ps and falls in 90 ps, W_N falls in 103 ps and rises in 85 ps
    skews = skews_ps(CASES / "wldrv.lib")
    print(skews)
    assert skews == pytest.approx({"A rising": 3.0, "A falling": -5.0})


def test_skew_load_just_past_the_table():
    # read at the case tables' last load
    skews = skews_ps(CASES / "wldrv.lib", 0.0648)
    print(f"0.0648 pF: {skews}")
    assert skews == pytest.approx({"A rising": 3.0, "A falling": -5.0})

    # refuse one step past it rather than extrapolate
    with pytest.raises(LibertyError, match="index_2"):
        skews_ps(CASES / "wldrv.lib", 0.0649)
    print("0.0649 pF is refused")


def test_missing_driver_fails(tmp_path):
    text = (CASES / "wldrv.lib").read_text().replace("exl_wldrv_1", "exl_other_1")
    (tmp_path / "other.lib").write_text(text)
    with pytest.raises(LibertyError, match="exl_wldrv_1"):
        skews_ps(tmp_path / "other.lib")
    print("a library without the driver is refused")


# reading between table points
@pytest.mark.parametrize("point, expected", [
    ((0.0186, 0.001), 100.0),
    ((0.0966, 0.0648), 100.0),
    ((0.0576, 0.03), 100.0),
])
def test_interpolation_of_a_flat_table(point, expected):
    value = 1000 * Liberty(CASES / "wldrv.lib").interpolated("exl_wldrv_1", "W", "A", "combinational", "cell_rise",
                                                              point)
    print(f"{point}: {value:.3f} ps")
    assert value == pytest.approx(expected)


def test_interpolation_by_hand(tmp_path):
    # values 10, 20 on the first slew row and 30, 60 on the second
    text = (CASES / "wldrv.lib").read_text().replace(
        'values ("0.1, 0.1", "0.1, 0.1");', 'values ("0.010, 0.020", "0.030, 0.060");', 1)
    (tmp_path / "ramp.lib").write_text(text)
    liberty = Liberty(tmp_path / "ramp.lib")
    # a quarter along the slews and half along the loads: (1 - 0.25) * 15 + 0.25 * 45 = 22.5 ps
    slew = 0.0186 + 0.25 * (0.0966 - 0.0186)
    load = 0.001 + 0.5 * (0.0648 - 0.001)
    value = 1000 * liberty.interpolated("exl_wldrv_1", "W", "A", "combinational", "cell_rise", (slew, load))
    print(f"({slew:.4f} ns, {load:.4f} pF): {value:.3f} ps")
    assert value == pytest.approx(22.5)


@pytest.mark.parametrize("point, axis", [((0.0185, 0.01), "index_1"), ((0.05, 0.0649), "index_2")])
def test_interpolation_refuses_points_just_outside(point, axis):
    with pytest.raises(LibertyError, match=axis):
        Liberty(CASES / "wldrv.lib").interpolated("exl_wldrv_1", "W", "A", "combinational", "cell_rise", point)
    print(f"{point} is refused on {axis}")
