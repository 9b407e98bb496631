"""Characteriser tests: measurements, searches, bends and failures that name their run."""

import shutil
from pathlib import Path

import pytest

from exlatch.characterise import cells, library, measure, ngspice, runs, tables
from exlatch.characterise.corners import Corner, CornerError, read_corners
from exlatch.characterise.search import SearchError, bisect
from exlatch.characterise.stimulus import Stimulus, StimulusError, ramp_of

VDD = 1.2
NS = 1e-9
PS = 1e-12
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


def test_early_output_gives_a_negative_delay():
    # input 50% at 1.5 ns on a slow ramp, output 50% at 1.3 ns
    times = [index * 0.01 * NS for index in range(301)]
    source = [ramp(t, 1.0 * NS, 2.0 * NS, 0, VDD) for t in times]
    target = [ramp(t, 1.2 * NS, 1.4 * NS, 0, VDD) for t in times]
    found = measure.delay(times, source, target, VDD, True, True, 0.9 * NS, early=True)
    print(f"early delay {found / NS:.4f} ns")
    assert found == pytest.approx(-0.200 * NS, abs=1e-15)
    with pytest.raises(measure.MeasureError, match="never rises"):
        measure.delay(times, source, target, VDD, True, True, 0.9 * NS)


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
    assert ramp_of(0.06 * NS) == pytest.approx(0.1 * NS, abs=1e-15)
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


def falling_enable(floor, bump=0.0):
    """OE falls over 1.0 to 1.1 ns; the current falls from 100 uA to `floor` of it by 1.2 ns, with an optional
    bump back up to `bump` of it at 1.25 ns that dies by 1.3 ns."""
    times = [index * 0.01 * NS for index in range(301)]
    control = [ramp(t, 1.0 * NS, 1.1 * NS, VDD, 0) for t in times]
    current = [1e-4 * ramp(t, 1.0 * NS, 1.2 * NS, 1.0, floor) for t in times]
    if bump:
        current = [value + 1e-4 * (ramp(t, 1.2 * NS, 1.25 * NS, 0, bump) - ramp(t, 1.25 * NS, 1.3 * NS, 0, bump))
                   for t, value in zip(times, current)]
    return times, control, current


def test_disable_delay_by_hand():
    # OE at 50% at 1.05 ns; the current at 10% where 1 - (t - 1.0) / 0.2 = 0.1, at 1.18 ns
    times, control, current = falling_enable(0.0)
    found = measure.release(times, control, current, VDD, False, 0.9 * NS)
    print(f"disable delay {found / NS:.4f} ns")
    assert found == pytest.approx(0.130 * NS, abs=1e-15)


def test_disable_delay_takes_the_last_fall():
    # the current is back at 20% at 1.25 ns and falls through 10% again at 1.275 ns
    times, control, current = falling_enable(0.0, bump=0.2)
    found = measure.release(times, control, current, VDD, False, 0.9 * NS)
    print(f"disable delay after a bump {found / NS:.4f} ns")
    assert found == pytest.approx(0.225 * NS, abs=1e-15)


@pytest.mark.parametrize("floor, falls", [(0.099, True), (0.101, False)])
def test_disable_current_just_past_the_limit(floor, falls):
    times, control, current = falling_enable(floor)
    print(f"current settles at {floor:.1%} of its enabled value")
    if falls:
        assert measure.release(times, control, current, VDD, False, 0.9 * NS) > 0
    else:
        with pytest.raises(measure.MeasureError, match="never falls to 10%"):
            measure.release(times, control, current, VDD, False, 0.9 * NS)


def test_disable_transition_by_hand():
    # the current falls through 90% at 1.02 ns and through 10% at 1.18 ns
    times, _, current = falling_enable(0.0)
    found = measure.release_transition(times, current, 0.9 * NS)
    print(f"disable transition {found / NS:.4f} ns")
    assert found == pytest.approx(0.160 * NS, abs=1e-15)


def rebounding(times, current):
    """The current back up to 95% at 1.25 ns, then down to settle at 50% by 1.3 ns."""
    return [value + 1e-4 * (ramp(t, 1.2 * NS, 1.25 * NS, 0, 0.95) - ramp(t, 1.25 * NS, 1.3 * NS, 0, 0.45))
            for t, value in zip(times, current)]


def test_disable_transition_out_of_order_fails():
    # the last fall through 90% is at 1.2556 ns, after the last fall through 10% at 1.18 ns
    times, _, current = falling_enable(0.0)
    with pytest.raises(measure.MeasureError, match="not before its last fall through 10%") as raised:
        measure.release_transition(times, rebounding(times, current), 0.9 * NS)
    print(raised.value)


def test_disable_without_current_fails():
    times, control, _ = falling_enable(0.0)
    with pytest.raises(measure.MeasureError, match="no current"):
        measure.release(times, control, [0.0] * len(times), VDD, False, 0.9 * NS)


def rdrv_setup(tmp_path):
    return runs.Setup(CORNER, tmp_path / "exl_rdrv_1.spice", "exl_rdrv_1", cells.rdrv(), tmp_path,
                      tmp_path / "work" / "exl_rdrv_1")


@pytest.mark.parametrize("on, floor, rebound, message", [
    (1.01e-6, 0.0, False, None),
    (0.99e-6, 0.0, False, "does not pull Z low"),
    (-2.8e-4, 0.0, False, "does not pull Z low"),
    (2.8e-4, 0.5, False, "never falls to 10%"),
    (2.8e-4, 0.0, True, "not before its last fall through 10%"),
    (None, 0.0, False, "line 3 is not numbers"),
])
def test_disable_run_names_its_failure(tmp_path, monkeypatch, on, floor, rebound, message):
    def fake_run(deck, folder, root):
        # OE falls at the deck's only move, the current into Z falls to `floor` of `on` over its second half,
        # and with `rebound` it comes back to 95% and settles at 50%
        folder.mkdir(parents=True, exist_ok=True)
        lines = [" time v(OE) i(v_Z)"]
        if on is None:
            lines += [" 0 1.2 0", " garbled"]
        else:
            (move,) = [move for move in deck.stimulus.moves if move.pin == "OE"]
            start, end = move.time - 0.5 * ramp_of(move.slew), move.time + 0.5 * ramp_of(move.slew)
            for index in range(401):
                t = index * deck.stop / 400
                current = -on * ramp(t, move.time, end, 1.0, floor)
                if rebound:
                    current -= on * (ramp(t, end, end + 0.05 * deck.stop, 0, 0.95)
                                     - ramp(t, end + 0.05 * deck.stop, end + 0.1 * deck.stop, 0, 0.45))
                lines.append(f" {t:.6e} {ramp(t, start, end, VDD, 0):.6g} {current:.6g}")
        (folder / "out0.txt").write_text("\n".join(lines) + "\n")
        return folder

    monkeypatch.setattr(ngspice, "run", fake_run)
    disable = cells.rdrv().disables[0]
    if message is None:
        delay, transition = runs.disable_timing(rdrv_setup(tmp_path), disable, 0.0186 * NS)
        print(f"{on:.3g} A in: disable delay {delay / NS:.4f} ns, transition {transition / NS:.4f} ns")
        assert transition > 0
        return
    with pytest.raises(runs.CharacteriseError) as raised:
        runs.disable_timing(rdrv_setup(tmp_path), disable, 0.0186 * NS)
    print(raised.value)
    assert "exl_rdrv_1/disable_OE_Z_rise_0.0186ns" in str(raised.value) and message in str(raised.value)


@pytest.mark.parametrize("volts, passes", [(1.081, True), (1.079, False), (1.33, True), (0.119, False)])
def test_start_level_just_past_the_limit(volts, passes):
    # a floating output kicked past its rail still stands at its level
    wave = measure.Waveforms("run", [0.0, 1.0], {"v(z)": [volts, volts]})
    print(f"Z at {volts} V before a falling edge")
    if passes:
        runs.check_start("run", wave, "Z", 1, 0.5, VDD)
    else:
        with pytest.raises(runs.CharacteriseError, match="not at logic 1"):
            runs.check_start("run", wave, "Z", 1, 0.5, VDD)


def test_energy_shared_by_the_outputs_that_move():
    # 1 pC from the supply after the start, less 0.01 pF * 1.2 V * 1.2 V for W rising, shared by W and W_N
    times = [0.0, 1e-9, 2e-9, 3e-9]
    columns = {"i(vdd_supply)": [0.0, 0.0, -1e-3, 0.0], "v(w)": [0.0, 0.0, 1.2, 1.2], "v(w_n)": [1.2, 1.2, 0.0, 0.0],
               "v(x)": [1.2, 1.2, 1.1, 1.2]}
    wave = measure.Waveforms("run", times, columns)
    both = runs.internal_energy(wave, 1e-9, VDD, 0.01e-12, True, ["W_N"])
    alone = runs.internal_energy(wave, 1e-9, VDD, 0.01e-12, True, ["X"])
    print(f"shared {both * 1e12:.4f} pJ, alone {alone * 1e12:.4f} pJ")
    assert both * 1e12 == pytest.approx(0.5928, abs=1e-6) and alone * 1e12 == pytest.approx(1.1856, abs=1e-6)


def made_up(task, bigger):
    """Made-up results of every measurement; `bigger` names the A level whose off-state Z charge is larger
    on the rising edge (the other level has the larger falling one)."""
    what, setup, *rest = task
    if what in ("delay", "energy"):
        arc, slew, loads = rest
        return [(0.05 * NS + 1000 * load + 0.5 * slew, 0.7 * (0.05 * NS + 1000 * load))
                if what == "delay" else (0.004e-12,) for load in loads]
    if what == "window":
        # one sharp bend in the setup at a related slew of 0.1 ns
        found, related, constrained, load = rest
        bent = 0.04 * NS if abs(related - 0.1 * NS) < 1e-15 else 0.0
        return 0.08 * NS + 0.3 * related + bent, -0.03 * NS - 0.2 * constrained
    if what == "pulse":
        pulse, slew, load = rest
        return 0.06 * NS + slew
    if what == "disable":
        disable, slew = rest
        return 0.01 * NS + 0.2 * slew, 0.02 * NS + 0.1 * slew
    if what == "charge":
        (charge,) = rest
        farads = 3.0e-15
        if charge.pins == ("Z",) and (charge.label == bigger) == charge.rising[0]:
            farads = 3.2e-15
        return {pin: farads for pin in charge.pins}
    if what == "leakage":
        return 100e-12
    raise ValueError(what)


def made_up_a0(task):
    return made_up(task, "A0")


def made_up_a1(task):
    return made_up(task, "A1")


def made_up_library(monkeypatch, tmp_path, fake, names):
    from exlatch.characterise import liberty

    monkeypatch.setattr(library, "run_task", fake)
    characteriser = library.Characteriser(names, [CORNER], tmp_path, tmp_path / "work", tmp_path, 1,
                                          log=lambda text: None)
    figures = characteriser.run()
    return liberty.library_text(CORNER, [figures[CORNER.name, name] for name in names],
                                {name: 10.0 for name in names}, tables.SLEWS_NS, tables.LOADS_PF,
                                tables.CONSTRAINT_SLEWS_NS)


@pytest.mark.parametrize("fake", [made_up_a0, made_up_a1], ids=["A0 larger rising", "A1 larger rising"])
def test_off_state_capacitance_greatest_in_either_order(monkeypatch, tmp_path, fake):
    from liberty.parser import parse_liberty

    text = made_up_library(monkeypatch, tmp_path, fake, ["exl_rdrv_1"])
    pin = parse_liberty(text).get_group("cell", "exl_rdrv_1").get_group("pin", "Z")
    found = [float(pin[name]) for name in ("capacitance", "rise_capacitance", "fall_capacitance")]
    print(f"Z capacitance, rise, fall: {found} pF")
    assert found == [0.0032, 0.0032, 0.0032]


def test_new_cells_liberty(monkeypatch, tmp_path):
    from liberty.parser import parse_liberty

    names = ["exl_wcgate_1", "exl_wldrv_1", "exl_rdrv_1"]
    text = made_up_library(monkeypatch, tmp_path, made_up_a0, names)
    group = parse_liberty(text)

    def timings(cell, pin):
        return [(str(timing["related_pin"]).strip('"'), str(timing["timing_type"]), str(timing["timing_sense"]))
                for timing in group.get_group("cell", cell).get_group("pin", pin).get_groups("timing")]

    # clock gate
    print("checking exl_wcgate_1")
    gate = group.get_group("cell", "exl_wcgate_1")
    assert str(gate["clock_gating_integrated_cell"]).strip('"') == "latch_posedge"
    assert str(gate.get_group("pin", "CLK")["clock_gate_clock_pin"]) == "true"
    assert str(gate.get_group("pin", "EN")["clock_gate_enable_pin"]) == "true"
    assert str(gate.get_group("pin", "GCLK")["clock_gate_out_pin"]) == "true"
    assert str(gate.get_group("pin", "GCLK")["function"]).strip('"') == "CLK & IQ"
    assert [timing["timing_type"] for timing in gate.get_group("pin", "EN").get_groups("timing")] == \
        ["setup_rising", "hold_rising"]
    assert timings("exl_wcgate_1", "GCLK") == [("CLK", "combinational", "positive_unate")]
    assert 'enable : "!CLK";' in text and 'when : "CLK&!EN&GCLK";' in text and "IQ&" not in text

    # word-line driver
    print("checking exl_wldrv_1")
    assert timings("exl_wldrv_1", "W") == [("A", "combinational", "positive_unate")]
    assert timings("exl_wldrv_1", "W_N") == [("A", "combinational", "negative_unate")]

    # read driver
    print("checking exl_rdrv_1")
    driver = group.get_group("cell", "exl_rdrv_1")
    assert str(driver.get_group("pin", "Z")["three_state"]).strip('"') == "!OE"
    assert timings("exl_rdrv_1", "Z") == [("A", "combinational", "negative_unate"),
                                          ("OE", "three_state_enable", "positive_unate"),
                                          ("OE", "three_state_disable", "negative_unate")]
    disable = driver.get_group("pin", "Z").get_groups("timing")[2]
    assert [sub.group_name for sub in disable.groups] == ["cell_rise", "rise_transition", "cell_fall",
                                                          "fall_transition"]
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        assert str(disable.get_group(name).args[0]) == "disable_template"
        assert disable.get_group(name).get_array("values").shape == (1, len(tables.SLEWS_NS))
    slews = tables.SLEWS_NS
    assert disable.get_group("fall_transition").get_array("values").tolist() == \
        [pytest.approx([0.02 + 0.1 * slew for slew in slews])]
    assert "lu_table_template (disable_template)" in text and "variable_1 : input_net_transition;" in text
    powers = driver.get_group("pin", "Z").get_groups("internal_power")
    assert [str(power["related_pin"]).strip('"') for power in powers] == ["A", "OE"]
    assert float(driver.get_group("pin", "OE_N")["capacitance"]) > 0


def test_constraint_bend_adds_rows(monkeypatch, tmp_path):
    from exlatch.liberty_tables import Liberty

    text = made_up_library(monkeypatch, tmp_path, made_up_a0, ["exl_wcgate_1"])
    path = tmp_path / "made_up.lib"
    path.write_text(text)
    indices, values, _ = Liberty(path).grid("exl_wcgate_1", "EN", "CLK", "setup_rising", "rise_constraint", 2)
    print(f"related slews {indices[0]}, constrained slews {indices[1]}")

    # the sharpest bend lies at 0.1 ns of the clock, so the midpoints on each side of it are added
    assert indices[0] == [0.0186, 0.05, 0.075, 0.1, 0.30818, 0.51636, 1.263, 2.5074]
    assert indices[1] == list(tables.CONSTRAINT_SLEWS_NS)
    assert values[2][0] == pytest.approx(library.guarded(0.08 + 0.3 * 0.075))
    assert values[3][0] == pytest.approx(library.guarded(0.08 + 0.03 + 0.04))
    hold = Liberty(path).grid("exl_wcgate_1", "EN", "CLK", "hold_rising", "fall_constraint", 2)[1]
    assert hold[0][1] == pytest.approx(library.guarded(-0.03 - 0.2 * 0.05))


def test_constraint_loads_of_each_kind():
    assert library.constraint_loads(cells.latch()) == (runs.LIGHT_LOAD, pytest.approx(cells.BIT_MAX_LOAD_PF * 1e-12))
    for kind in (cells.wcgate(), cells.celem(), cells.rdrv(), cells.wldrv()):
        assert library.constraint_loads(kind) == (runs.LIGHT_LOAD,)


def by_load(task, heavy_later: bool):
    """Made-up results in which the bit's setup, hold and pulse width are 5 ps later at one of its two loads."""
    what, setup, *rest = task
    if what not in ("window", "pulse"):
        return made_up(task, "A0")
    later = (rest[-1] > runs.LIGHT_LOAD) == heavy_later
    extra = 0.005 * NS if later else 0.0
    if what == "window":
        # the search gives setup as the data time before the clock, so a later setup is a larger figure
        return 0.05 * NS + extra, -0.02 * NS + extra
    return 0.06 * NS + extra


def heavy_later(task):
    return by_load(task, True)


def light_later(task):
    return by_load(task, False)


@pytest.mark.parametrize("fake", [heavy_later, light_later], ids=["loaded later", "light later"])
def test_bit_states_the_later_of_its_two_loads(monkeypatch, tmp_path, fake):
    from exlatch.liberty_tables import Liberty

    path = tmp_path / "bit.lib"
    path.write_text(made_up_library(monkeypatch, tmp_path, fake, ["exl_gglatch_d2_1"]))
    liberty = Liberty(path)
    point = (0.0186, 0.0186)
    setup = liberty.entry("exl_gglatch_d2_1", "D", "W", "setup_falling", "rise_constraint", point)
    hold = liberty.entry("exl_gglatch_d2_1", "D", "W", "hold_falling", "fall_constraint", point)
    width = liberty.entry("exl_gglatch_d2_1", "W", "W", "min_pulse_width", "rise_constraint", point[:1])
    print(f"setup {setup * 1000:.3f} ps, hold {hold * 1000:.3f} ps, width {width * 1000:.3f} ps")
    assert setup == pytest.approx(library.guarded(0.055))
    assert hold == pytest.approx(library.guarded(-0.015))
    assert width == pytest.approx(library.guarded(0.065))
    assert liberty.attribute("exl_gglatch_d2_1", "max_capacitance", "Q_N") == cells.BIT_MAX_LOAD_PF


def test_searches_of_the_bit_run_at_both_loads(monkeypatch, tmp_path):
    monkeypatch.setattr(library, "run_task", made_up_a0)
    characteriser = library.Characteriser(["exl_gglatch_d2_1", "exl_wcgate_1"], [CORNER], tmp_path,
                                          tmp_path / "work", tmp_path, 1, log=lambda text: None)
    characteriser.run()
    for cell in ("exl_gglatch_d2_1", "exl_wcgate_1"):
        for what in ("window", "pulse"):
            loads = sorted({key[-1] for key in characteriser.results if key[0][1] == cell and key[1] == what})
            count = sum(1 for key in characteriser.results if key[0][1] == cell and key[1] == what)
            print(f"{cell} {what}: {count} searches at {[load * 1e15 for load in loads]} fF")
    bit = [key for key in characteriser.results if key[0][1] == "exl_gglatch_d2_1" and key[1] in ("window", "pulse")]
    gate = [key for key in characteriser.results if key[0][1] == "exl_wcgate_1" and key[1] == "window"]
    assert sorted({key[-1] for key in bit}) == [runs.LIGHT_LOAD, pytest.approx(cells.BIT_MAX_LOAD_PF * 1e-12)]
    assert sum(1 for key in bit if key[-1] == runs.LIGHT_LOAD) * 2 == len(bit)
    assert {key[-1] for key in gate} == {runs.LIGHT_LOAD}


def test_old_cells_leave_the_header_alone(monkeypatch, tmp_path):
    text = made_up_library(monkeypatch, tmp_path, made_up_a0, ["exl_celem2_1"])
    assert "disable_template" not in text and "three_state" not in text


def test_disable_delay_against_a_dc_sweep(tmp_path):
    # The stack node between the enable and data devices charges through Z as the driver lets go, which adds
    # a lag of 10 to 25 ps at every slew. On the table's slowest ramp that lag is a fifth of the figure, so the
    # DC curve of Z's current against OE is compared on a ramp ten times slower, where it is a few per cent.
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    from exlatch import netlists
    from exlatch.characterise.corners import kit_root, model_lines, osdi_lines

    root = kit_root()
    netlist = netlists.write_spice(netlists.rdrv(), tmp_path)
    setup = runs.Setup(CORNER, netlist, "exl_rdrv_1", cells.rdrv(), root, tmp_path / "work")
    slew = 10 * tables.SLEWS_NS[-1] * NS
    for disable in cells.rdrv().disables:
        transient, transition = runs.disable_timing(setup, disable, slew)

        # sweep OE down with OE_N its complement, Z held at mid-rail
        data = dict(disable.path[-1])["A"]
        ports = ngspice.subckt_ports(netlist, "exl_rdrv_1")
        deck = [f"* exl_rdrv_1 OE sweep, A at {data}", *model_lines(CORNER, root), f".include {netlist}",
                f"vdd_supply VDD 0 {VDD:g}", "vss_supply VSS 0 0", f"v_A A 0 {data * VDD:g}", f"v_OE OE 0 {VDD:g}",
                "e_OE_N OE_N 0 VDD OE 1", f"v_Z Z 0 {VDD / 2:g}", f"xcell {' '.join(ports)} exl_rdrv_1",
                ".control", *osdi_lines(root), "set num_threads=1", "set wr_singlescale", "option numdgt=9",
                f"dc v_OE {VDD:g} 0 -0.0005", "wrdata sweep.txt v(OE) i(v_Z)", "quit", ".endc", ".end"]
        folder = ngspice.run_text("\n".join(deck) + "\n", tmp_path / disable.name, "sweep")
        rows = [[float(word) for word in line.split()] for line in (folder / "sweep.txt").read_text().splitlines()]
        volts = [row[1] for row in rows]
        share = [row[-1] / rows[0][-1] for row in rows]

        def crossing(level):
            index = next(index for index, value in enumerate(share) if value <= level)
            fraction = (share[index - 1] - level) / (share[index - 1] - share[index])
            return volts[index - 1] + fraction * (volts[index] - volts[index - 1])

        tenth, ninetieth = crossing(runs.RELEASE_SHARE), crossing(runs.RELEASE_START_SHARE)

        # OE falls at VDD per ramp; the delay runs from its 50% point to the 10% voltage, the transition from 90% to 10%
        swept = (VDD / 2 - tenth) / VDD * ramp_of(slew)
        swept_transition = (ninetieth - tenth) / VDD * ramp_of(slew)
        print(f"{disable.name}: delay transient {transient / NS * 1000:.2f} ps, DC sweep {swept / NS * 1000:.2f} ps "
              f"(OE at {tenth:.4f} V); transition transient {transition / NS * 1000:.2f} ps, "
              f"DC sweep {swept_transition / NS * 1000:.2f} ps (OE from {ninetieth:.4f} V)")
        assert transient / PS == pytest.approx(swept / PS, rel=0.1, abs=0.01)
        assert transition / PS == pytest.approx(swept_transition / PS, rel=0.1, abs=0.01)


def test_corner_by_name():
    from exlatch.characterise.corners import corner_named
    limits = Path("signoff/exlatch.limits.toml")
    assert corner_named(limits, "slow_1p08V_125C").vdd == pytest.approx(1.08)
    with pytest.raises(CornerError, match="has no corner typ_1p08V_25C"):
        corner_named(limits, "typ_1p08V_25C")
