"""Characteriser tests: measurements, searches, bends and failures that name their run."""

from pathlib import Path

import pytest

from exlatch.characterise import cells, library, measure, ngspice, runs, tables
from exlatch.characterise.corners import Corner, CornerError, read_corners
from exlatch.characterise.search import SearchError, bisect
from exlatch.characterise.stimulus import Stimulus, StimulusError, ramp_of

VDD = 1.2
NS = 1e-9
CORNER = Corner("typ_1p20V_25C", "tt", 1.2, 25)


def ramp(time, start, end, low, high):
    """Straight ramp between two times, flat outside them."""
    if time <= start:
        return low
    if time >= end:
        return high
    return low + (high - low) * (time - start) / (end - start)


def synthetic():
    # input rises over 1.0 to 1.1 ns, output falls over 1.2 to 1.5 ns
    times = [index * 0.01 * NS for index in range(301)]
    source = [ramp(t, 1.0 * NS, 1.1 * NS, 0, VDD) for t in times]
    target = [ramp(t, 1.2 * NS, 1.5 * NS, VDD, 0) for t in times]
    return times, source, target


def test_delay_and_slew_by_hand():
    times, source, target = synthetic()
    # 50% of the input at 1.05 ns, of the output at 1.35 ns; 80% to 20% of 0.3 ns is 0.18 ns
    found = measure.delay(times, source, target, VDD, True, False)
    slew = measure.transition(times, target, VDD, False)
    print(f"delay {found / NS:.4f} ns, slew {slew / NS:.4f} ns")
    assert found == pytest.approx(0.300 * NS, abs=1e-15)
    assert slew == pytest.approx(0.180 * NS, abs=1e-15)


def test_swapped_edge_fails():
    times, source, target = synthetic()
    print("asking for a rising output where it falls")
    with pytest.raises(measure.MeasureError, match="never rises"):
        measure.delay(times, source, target, VDD, True, True)


def test_crossing_never_reached_fails():
    times = [index * 0.01 * NS for index in range(301)]
    # the output stops at 70% of the swing, short of the 80% threshold
    stalled = [ramp(t, 1.2 * NS, 1.5 * NS, 0, 0.7 * VDD) for t in times]
    print("output stalls at 0.84 V")
    assert measure.delay(times, stalled, stalled, VDD, True, True) == 0
    with pytest.raises(measure.MeasureError, match="never rises through 0.96"):
        measure.transition(times, stalled, VDD, True)


def test_integral_by_hand():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 2.0, 2.0, 0.0]
    # trapezoids: 1 + 2 + 1, and from 0.5 to 2.5: 0.75 + 2 + 0.75
    assert measure.integral(times, values, 0.0, 3.0) == pytest.approx(4.0)
    assert measure.integral(times, values, 0.5, 2.5) == pytest.approx(3.5)
    with pytest.raises(measure.MeasureError):
        measure.integral(times, values, 0.0, 3.5)


def write(path: Path, text: str) -> Path:
    path.write_text(text)
    return path


def test_wrdata_read(tmp_path):
    path = write(tmp_path / "out0.txt", " time v(d) v(q_n)\n 0 0 1.2\n 1e-9 1.2 0\n")
    wave = measure.read_wrdata(path, "cell/run")
    assert wave.time == [0.0, 1e-9]
    assert wave["v(Q_N)"] == [1.2, 0.0]


@pytest.mark.parametrize("text, message", [
    (None, "wrote no out0.txt"),
    ("", "is empty"),
    (" v(d) time\n 0 0\n 1 1\n", "does not start with a time column"),
    (" time v(d)\n 0 0\n 1e-9 nan?\n", "line 3 is not numbers"),
    (" time v(d)\n 0 0\n 1e-9\n", "has 1 values for 2 vectors"),
    (" time v(d)\n 0 0\n", "fewer than two time points"),
    (" time v(d)\n 1 0\n 0 1\n", "time running backwards"),
])
def test_bad_wrdata_names_the_run(tmp_path, text, message):
    path = tmp_path / "out0.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(measure.MeasureError) as raised:
        measure.read_wrdata(path, "exl_test_1/delay_D_rise")
    print(raised.value)
    assert "exl_test_1/delay_D_rise" in str(raised.value)
    assert message in str(raised.value)


def test_missing_vector_is_named(tmp_path):
    wave = measure.read_wrdata(write(tmp_path / "out0.txt", " time v(d)\n 0 0\n 1 1\n"), "run7")
    with pytest.raises(measure.MeasureError, match="run7 out0.txt: no vector v\\(q\\)"):
        wave["v(q)"]


def test_bisection_inside_its_range():
    found = bisect(lambda value: value >= 0.3, 0.0, 1.0, 10, "inside")
    print(f"found {found.value:.5f} in {found.trials} trials")
    assert 0.3 <= found.value <= 0.3 + 1 / 1024
    assert found.trials == 12


def test_bisection_just_outside_its_range():
    print("answer 1e-4 past the working end, then 1e-4 below the failing end")
    with pytest.raises(SearchError, match="does not work even at 1"):
        bisect(lambda value: value >= 1.0001, 0.0, 1.0, 10, "above")
    with pytest.raises(SearchError, match="already works at 0"):
        bisect(lambda value: value >= -0.0001, 0.0, 1.0, 10, "below")


def test_bisection_needs_a_step():
    with pytest.raises(SearchError):
        bisect(lambda value: True, 0.0, 1.0, 0, "none")


def test_bend_by_hand():
    assert tables.bend(0, 1, 2, 1.0, 2.0, 3.0) == 0
    # the line gives 2.0 at the middle, the value is 2.5: 0.5 / 2.5
    assert tables.bend(0, 1, 2, 1.0, 2.5, 3.0) == pytest.approx(0.2)


def table_with_bend(share):
    """A 3 x 3 table, straight but for one value `share` off the line along the load axis."""
    values = [[1.0, 2.0, 3.0], [2.0, 3.0, 4.0], [3.0, 4.0, 5.0]]
    values[0][1] = 2.0 / (1 - share)
    return values


@pytest.mark.parametrize("share, added", [(0.1001, True), (0.0999, False)])
def test_bend_just_past_the_limit(share, added):
    slews, loads = (0.1, 0.2, 0.3), (0.01, 0.02, 0.03)
    found = tables.added_points([table_with_bend(share)], slews, loads)
    print(f"bend {share}: added {found}")
    assert found == ([], [0.015, 0.025] if added else [])


def test_sharpest_bend_wins_in_either_order():
    slews, loads = (0.1, 0.2), (0.01, 0.02, 0.03, 0.04)
    # gentle: 2.4 against 2.0 on the line at index 1; sharp: 3.0 against 5.0 at index 2
    gentle = [[1.0, 2.4, 3.0, 4.0], [1.0, 2.4, 3.0, 4.0]]
    sharp = [[1.0, 2.0, 3.0, 8.0], [1.0, 2.0, 3.0, 8.0]]
    assert tables.sharpest(gentle, slews, loads, "load") == (1, pytest.approx(0.4 / 2.4))
    assert tables.sharpest(sharp, slews, loads, "load") == (2, pytest.approx(2 / 3))
    for order in ([gentle, sharp], [sharp, gentle]):
        found = tables.added_points(order, slews, loads)
        print(f"added {found}")
        assert found == ([], [0.025, 0.035])


def test_bends_on_both_axes():
    slews, loads = (0.1, 0.2, 0.4), (0.01, 0.02, 0.03)
    values = [[1.0, 2.0, 3.0], [1.5, 2.5, 3.5], [3.0, 4.0, 5.0]]
    values[1][1] = 4.0
    found = tables.added_points([values], slews, loads)
    print(f"added {found}")
    assert found == ([0.15, 0.3], [0.015, 0.025])


def test_greatest_capacitance_in_either_order():
    measured = [("D", True, 9.7), ("D", True, 1.8), ("D", False, 1.7), ("D", False, 9.8)]
    for order in (measured, measured[::-1]):
        found = library.worst_capacitance(order)["D"]
        assert found == {"rise": 9.7, "fall": 9.8, "capacitance": 9.8}


def test_slowest_in_either_order():
    assert library.slowest([0.060, 0.047]) == 0.060
    assert library.slowest([0.047, 0.060]) == 0.060
    with pytest.raises(ValueError):
        library.slowest([])


def test_ramp_and_moves():
    stimulus = Stimulus({"D": 0})
    stimulus.move(1 * NS, {"D": 1}, 0.06 * NS)
    # 20% to 80% in 60 ps is 100 ps from rail to rail, centred on 1 ns
    assert ramp_of(0.06 * NS) == pytest.approx(0.1 * NS)
    assert stimulus.pwl("D", 1.2) == "0.000000e+00 0 9.500000e-10 0 1.050000e-09 1.2"
    stimulus.move(1.05 * NS, {"D": 0}, 0.06 * NS)
    with pytest.raises(StimulusError, match="before its last move has ended"):
        stimulus.pwl("D", 1.2)


def latch_level(path):
    """Q_N after a walk through (D, W) vectors, by the latch's function."""
    stored = None
    for vector in path:
        levels = dict(vector)
        if levels["W"]:
            stored = levels["D"]
    return None if stored is None else 1 - stored


@pytest.mark.parametrize("arc", cells.latch().arcs, ids=lambda arc: arc.name)
def test_latch_arcs_start_at_the_other_rail(arc):
    before = latch_level(arc.path)
    after = latch_level(arc.path + (tuple(sorted({**dict(arc.path[-1]), **dict(arc.edge)}.items())),))
    print(f"{arc.name}: Q_N {before} -> {after}")
    assert before == (0 if arc.output_rising else 1)
    assert after == (1 if arc.output_rising else 0)


def test_corners_from_limits(tmp_path):
    corners = read_corners(Path("signoff/exlatch.limits.toml"))
    assert [corner.name for corner in corners] == ["typ_1p20V_25C", "slow_1p08V_125C"]
    assert corners[1].section == "mos_ss" and corners[1].vdd == 1.08
    bad = write(tmp_path / "limits.toml", '[[corner]]\nname = "odd"\nprocess = "xx"\nvdd = 1\ntemp = 0\n')
    with pytest.raises(CornerError, match="no model section"):
        read_corners(bad)
    with pytest.raises(CornerError, match="no limits file"):
        read_corners(tmp_path / "none.toml")


def test_missing_netlist_names_the_run(tmp_path):
    setup = runs.Setup(CORNER, tmp_path / "exl_gglatch_d2_1.spice", "exl_gglatch_d2_1", cells.latch(),
                       tmp_path, tmp_path / "work" / "exl_gglatch_d2_1")
    arc = cells.latch().arcs[0]
    with pytest.raises(runs.CharacteriseError) as raised:
        runs.arc_row(setup, arc, 0.0186 * NS, [1e-15])
    print(raised.value)
    assert "exl_gglatch_d2_1/delay_D_Q_N_fall_0.0186ns" in str(raised.value)
    assert "no extracted netlist" in str(raised.value)


def test_garbled_output_names_the_run(tmp_path, monkeypatch):
    def fake_run(deck, folder, root):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "out0.txt").write_text(" time v(D) v(Q_N)\n 0 0 1.2\n garbled\n")
        return folder

    monkeypatch.setattr(ngspice, "run", fake_run)
    setup = runs.Setup(CORNER, tmp_path / "x.spice", "exl_gglatch_d2_1", cells.latch(), tmp_path, tmp_path / "d2")
    with pytest.raises(runs.CharacteriseError) as raised:
        runs.arc_row(setup, cells.latch().arcs[0], 0.0186 * NS, [1e-15])
    print(raised.value)
    assert "d2/delay_D_Q_N_fall_0.0186ns" in str(raised.value) and "line 3" in str(raised.value)


def small_figures(corner):
    """Figures of one C-element on a 2 x 2 grid, with distinct made-up numbers."""
    from exlatch.characterise.library import ArcTables, CellFigures, Table

    def table(base):
        return Table((0.02, 0.1), (0.001, 0.02), [[base, base + 0.01], [base + 0.02, base + 0.03]])

    figures = CellFigures("exl_celem2_1", corner, cells.celem())
    figures.capacitance = {pin: {"rise": 0.004, "fall": 0.003, "capacitance": 0.004} for pin in ("A", "B")}
    figures.arcs = [ArcTables(pin, "Y", "combinational", "negative_unate", table(0.05), table(0.06),
                              table(0.04), table(0.05), table(0.007), table(0.006)) for pin in ("A", "B")]
    figures.leakage = [("!A&!B", 70.0), ("A&B", 130.0)]
    return figures


@pytest.mark.parametrize("corner", [CORNER, Corner("slow_1p08V_125C", "ss", 1.08, 125)], ids=lambda c: c.name)
def test_liberty_header_follows_the_corner(corner):
    from liberty.parser import parse_liberty

    from exlatch.characterise import liberty

    text = liberty.library_text(corner, [small_figures(corner)], {"exl_celem2_1": 16.3296},
                                (0.02, 0.1), (0.001, 0.02), (0.02, 0.5))
    print(text.splitlines()[0])
    assert text.startswith("/* Generated by exlatch.characterise")
    library_group = parse_liberty(text)
    assert float(library_group["nom_voltage"]) == corner.vdd
    assert float(library_group["nom_temperature"]) == corner.temp
    conditions = library_group.get_group("operating_conditions", corner.name)
    assert float(conditions["voltage"]) == corner.vdd and float(conditions["temperature"]) == corner.temp
    assert f"voltage_map (VDD, {corner.vdd:g});" in text
    cell = library_group.get_group("cell", "exl_celem2_1")
    assert float(cell["area"]) == 16.3296
    assert float(cell["cell_leakage_power"]) == 100.0
    timing = cell.get_group("pin", "Y").get_groups("timing")[1]
    assert str(timing["related_pin"]).strip('"') == "B"
    assert timing.get_group("cell_fall").get_array("values").tolist() == [[0.04, 0.05], [0.06, 0.07]]
