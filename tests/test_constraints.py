"""Setup, hold and pulse-width tests: the shared search, the push-out criterion, the ngspice session, the grid and
the check between table points."""

import shutil
from pathlib import Path

import pytest

from exlatch import netlists
from exlatch.characterise import between, cells, library, measure, ngspice, runs, tables
from exlatch.characterise.corners import Corner, kit_root
from exlatch.characterise.search import SearchError, window
from exlatch.characterise.stimulus import Stimulus, runt_peak
from exlatch.liberty_tables import Liberty

VDD = 1.2
NS = 1e-9
PS = 1e-12
CORNER = Corner("typ_1p20V_25C", "tt", 1.2, 25)
ROOT = Path(__file__).resolve().parent.parent
VIEWS = ROOT / "views/lib"


# shared search

def cell_with(setup_limit, hold_limit, log=None):
    """Trial of a made-up cell: setup works up to one data time, hold from another."""
    def trial(time):
        if log is not None:
            log.append(time)
        return time <= setup_limit, time >= hold_limit
    return trial


@pytest.mark.parametrize("setup_limit, hold_limit", [(-0.3, 0.2), (0.1, 0.15), (-0.9, -0.85), (0.4, 0.9)])
def test_window_finds_both_limits(setup_limit, hold_limit):
    found = window(cell_with(setup_limit, hold_limit), -1.0, 1.0, 12, "made-up")
    resolution = 2.0 / 2 ** 12
    print(f"setup {setup_limit} hold {hold_limit}: found {found.setup:.5f} and {found.hold:.5f} in {found.trials} trials")
    assert setup_limit - resolution <= found.setup <= setup_limit
    assert hold_limit <= found.hold <= hold_limit + resolution


def test_window_shares_trials_while_the_limits_are_close():
    # a window of 1/1000 of the range needs about ten shared trials and two short searches
    close, wide = [], []
    found_close = window(cell_with(0.1, 0.102, close), -1.0, 1.0, 12, "close")
    found_wide = window(cell_with(-0.8, 0.8, wide), -1.0, 1.0, 12, "wide")
    print(f"close limits: {found_close.trials} trials, far limits: {found_wide.trials} trials, two searches: 28")
    assert len(close) == found_close.trials <= 18
    assert len(wide) == found_wide.trials < 2 * (12 + 2)


@pytest.mark.parametrize("setup_limit, hold_limit, message", [
    (-1.0001, 0.5, "setup does not work even at -1"),
    (-0.5, 1.0001, "hold does not work even at 1"),
    (0.5, -0.5, "both work"),
])
def test_window_ends_must_work(setup_limit, hold_limit, message):
    with pytest.raises(SearchError, match=message):
        window(cell_with(setup_limit, hold_limit), -1.0, 1.0, 12, "made-up")


@pytest.mark.parametrize("flaw, message", [
    ("setup works again late", "setup works at 0.5 but failed earlier at 0"),
    ("hold works early", "hold works at -0.5 but failed later at 0"),
])
def test_window_stops_on_a_contradiction(flaw, message):
    # the trials fall at -1, 1, 0, -0.5 and then 0.5, where the made-up cell contradicts itself
    def trial(time):
        if flaw == "setup works again late":
            return time <= -0.3 or 0.4 < time < 0.6, time >= 0.9
        return time <= -0.7, time >= 0.5 or -0.6 < time < -0.4
    with pytest.raises(SearchError, match=message):
        found = window(trial, -1.0, 1.0, 12, flaw)
        print(f"{flaw}: found {found}")


def test_window_refuses_no_steps_and_an_empty_range():
    with pytest.raises(SearchError, match="at least one step"):
        window(cell_with(0, 0.1), -1.0, 1.0, 0, "none")
    with pytest.raises(SearchError, match="is empty"):
        window(cell_with(0, 0.1), 1.0, 1.0, 12, "empty")


# push-out criterion

def edge_wave(output_rise_ps, glitch=0.0, back_at_ps=None, end_level=1.0):
    """Clock rising at 100 ps, an output rising (or standing low with a glitch) at a given time, 1 ps samples."""
    times = [index * PS for index in range(1001)]
    clock = [min(max((t / PS - 90) / 20, 0), 1) * VDD for t in times]
    if output_rise_ps is None:
        output = [glitch * VDD if 300 <= t / PS <= 310 else 0.0 for t in times]
    else:
        output = [min(max((t / PS - output_rise_ps + 10) / 20, 0), 1) * VDD for t in times]
        if back_at_ps is not None:
            output = [0.0 if t / PS >= back_at_ps else value for t, value in zip(times, output)]
        output[-1] = end_level * VDD
    return measure.Waveforms("made-up", times, {"v(clk)": clock, "v(gclk)": output})


MOVES = runs.Expected("GCLK", 1, False, ("CLK", True))
STANDS = runs.Expected("GCLK", 0, True)


@pytest.mark.parametrize("delay_ps, works", [(100.0, True), (109.9, True), (110.1, False), (140.0, False)])
def test_push_out_just_inside_and_past(delay_ps, works):
    # the reference delay is 100 ps, so 110 ps is the limit
    seen = runs.observe("made-up", MOVES, edge_wave(100 + delay_ps), 50 * PS, VDD)
    print(f"GCLK {seen.delay / PS:.2f} ps after CLK: {'works' if runs.judged(MOVES, seen, 100 * PS) else 'fails'}")
    assert seen.delay == pytest.approx(delay_ps * PS, abs=0.01 * PS)
    assert runs.judged(MOVES, seen, 100 * PS) is works


@pytest.mark.parametrize("glitch, works", [(0.099, True), (0.101, False), (0.6, False)])
def test_glitch_just_inside_and_past(glitch, works):
    seen = runs.observe("made-up", STANDS, edge_wave(None, glitch), 50 * PS, VDD)
    print(f"GCLK moves {seen.moved:.1%} of the swing")
    assert runs.judged(STANDS, seen, None) is works


def test_output_that_crosses_back_or_ends_wrong_fails():
    back = runs.observe("made-up", MOVES, edge_wave(200, back_at_ps=600, end_level=1.0), 50 * PS, VDD)
    wrong = runs.observe("made-up", MOVES, edge_wave(200, end_level=0.85), 50 * PS, VDD)
    print(back.why, "|", wrong.why)
    assert not back.right and "crosses back" in back.why
    assert not wrong.right and "ends at 1.020 V" in wrong.why


def test_reference_must_be_a_positive_delay():
    seen = runs.observe("made-up", MOVES, edge_wave(200), 50 * PS, VDD)
    for reference in (None, 0.0, -5 * PS):
        with pytest.raises(measure.MeasureError, match="no positive reference"):
            runs.judged(MOVES, seen, reference)


def test_output_not_at_its_start_level_fails():
    with pytest.raises(runs.CharacteriseError, match="not at logic 0"):
        runs.observe("made-up", MOVES, edge_wave(40), 50 * PS, VDD)


def test_missing_output_vector_fails():
    wave = measure.Waveforms("made-up", [0.0, 1.0], {"v(clk)": [0.0, 1.2]})
    with pytest.raises(measure.MeasureError, match="no vector v\\(GCLK\\)"):
        runs.observe("made-up", MOVES, wave, 0.5, VDD)


# pulses narrower than their ramps

def test_runt_turns_back_where_the_ramps_meet():
    # 1 ns ramps 0.4 ns apart meet at 1.2 ns, at half the swing plus 0.4 / 2 of a ramp
    stimulus = Stimulus({"W": 0}, runts=True)
    stimulus.move(1e-9, {"W": 1}, 0.6e-9)
    stimulus.move(1.4e-9, {"W": 0}, 0.6e-9)
    points = [float(word) for word in stimulus.pwl("W", VDD).split()]
    print(f"runt points {points}")
    assert points[4:6] == pytest.approx([1.2e-9, 0.7 * VDD], abs=1e-15)
    assert points[-2:] == pytest.approx([1.9e-9, 0.0], abs=1e-15)


def test_overlap_without_runts_and_a_move_before_the_last_began_are_refused():
    plain = Stimulus({"W": 0})
    plain.move(1e-9, {"W": 1}, 0.6e-9)
    plain.move(1.4e-9, {"W": 0}, 0.6e-9)
    with pytest.raises(runs.StimulusError, match="before its last move has ended"):
        plain.pwl("W", VDD)
    # a falling ramp that meets the rising one before the latter has begun
    with pytest.raises(runs.StimulusError, match="outside its last ramp"):
        runt_peak((1e-9, 0.0), (2e-9, VDD), (0.5e-9, VDD), (0.6e-9, 0.0), "W")


def test_guard_by_hand():
    # 2 ps and 1% of the limit, added to a setup, a negative hold and a pulse width alike
    for limit, stated in ((0.1, 0.103), (-0.05, -0.0475), (0.0, 0.002)):
        print(f"limit {limit} ns stated as {library.guarded(limit):.6f} ns")
        assert library.guarded(limit) == pytest.approx(stated)


# ngspice session

def gate_setup(tmp_path):
    netlist = netlists.write_spice(netlists.wcgate(), tmp_path)
    return runs.Setup(CORNER, netlist, "exl_wcgate_1", cells.wcgate(), kit_root(), tmp_path / "work")


def test_session_runs_new_waveforms_and_fails_on_an_error(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    setup = gate_setup(tmp_path)
    window_rise = cells.windows(cells.wcgate())[0]
    early, first, stop = runs.race_trial(window_rise, -0.5 * NS, 0.0186 * NS, 0.0186 * NS)
    late, _, late_stop = runs.race_trial(window_rise, 0.5 * NS, 0.0186 * NS, 0.0186 * NS)
    deck = setup.deck("session", early, stop, "GCLK", [runs.LIGHT_LOAD], ["v(GCLK)"], max_step=runs.TRIAL_MAX_STEP)
    with ngspice.Session(deck, tmp_path / "session", setup.root) as session:
        ends = [measure.read_wrdata(session.transient(stimulus, end, name), name)["v(GCLK)"][-1]
                for stimulus, end, name in ((early, stop, "early"), (late, late_stop, "late"), (early, stop, "again"))]
        print(f"GCLK ends at {ends} V for EN before, after and again before CLK")
        assert ends[0] > 0.9 * VDD and ends[1] < 0.1 * VDD and ends[2] == ends[0]
        with pytest.raises(ngspice.RunError, match="no such vector"):
            session.send(["wrdata broken.txt v(nothing)"], "broken")
        with pytest.raises(ngspice.RunError, match="no waveform for CLK"):
            session.transient(Stimulus({"EN": 0}), stop, "short")


def test_session_that_dies_fails(tmp_path):
    setup = gate_setup(tmp_path)
    window_rise = cells.windows(cells.wcgate())[0]
    stimulus, first, stop = runs.race_trial(window_rise, -0.5 * NS, 0.0186 * NS, 0.0186 * NS)
    deck = setup.deck("session", stimulus, stop, "GCLK", [runs.LIGHT_LOAD], ["v(GCLK)"])
    session = ngspice.Session(deck, tmp_path / "dies", setup.root)
    session.process.kill()
    session.process.wait()
    with pytest.raises(ngspice.RunError, match="ngspice stopped"):
        session.transient(stimulus, stop, "after")
    session.close(kill=True)


def test_session_that_cannot_load_its_deck_fails_and_stops(tmp_path):
    setup = gate_setup(tmp_path)
    window_rise = cells.windows(cells.wcgate())[0]
    stimulus, first, stop = runs.race_trial(window_rise, -0.5 * NS, 0.0186 * NS, 0.0186 * NS)
    broken = runs.Setup(CORNER, tmp_path / "broken.spice", "exl_wcgate_1", cells.wcgate(), setup.root, setup.folder)
    (tmp_path / "broken.spice").write_text(setup.netlist.read_text().replace("sg13_lv_nmos", "nokit_nmos"))
    deck = broken.deck("broken", stimulus, stop, "GCLK", [runs.LIGHT_LOAD], ["v(GCLK)"])
    with pytest.raises(ngspice.RunError) as raised:
        ngspice.Session(deck, tmp_path / "broken", setup.root)
    print(raised.value)
    assert "loading the deck" in str(raised.value)


def test_window_on_the_schematic_gate(tmp_path):
    # the schematic clock gate needs EN before CLK by about the extracted figure, and GCLK can be pushed out
    setup = gate_setup(tmp_path)
    found = [runs.window_limits(setup, each, 0.03 * NS, 0.03 * NS) for each in cells.windows(cells.wcgate())]
    print("setup and hold of EN rising, then falling, in ps: " +
          ", ".join(f"{value / PS:.2f}" for pair in found for value in pair))
    (setup_rise, hold_rise), (setup_fall, hold_fall) = found
    assert -setup_rise < hold_rise and -setup_fall < hold_fall
    assert 40 * PS < setup_rise < 200 * PS


# grid

def test_constraint_bend_needs_its_floor():
    # a middle point 10.5% off its line bends only when that is also more than 2 ps
    slews = (0.0186, 0.05, 0.1)
    low, high = 0.010, 0.030
    line = low + (high - low) * (0.05 - 0.0186) / (0.1 - 0.0186)
    for middle_off, floor_passed in ((0.0019, False), (0.0021, True)):
        middle = line + middle_off
        assert middle_off / middle > tables.BEND_SHARE or not floor_passed
        values = [[low], [middle], [high]]
        found = tables.added_points([values], slews, (0.0,), tables.CONSTRAINT_BEND_NS)
        print(f"{middle_off * 1000:.1f} ps off the line: added {found[0]}")
        assert bool(found[0]) is floor_passed


# check between points

def test_middle_near_lies_between_points():
    index = [0.0186, 0.05, 0.1, 0.51636]
    assert between.middle_near(index, 0.03, "t") == pytest.approx(0.0343)
    assert between.middle_near(index, 0.05, "t") == pytest.approx(0.075)
    with pytest.raises(between.BetweenError, match="outside the index"):
        between.middle_near(index, 0.6, "t")


def checked(works, delay=None, moved=None, right=True, why=""):
    return runs.Checked(works, runs.Seen(right, delay, moved, why), runs.Seen(True, 100 * PS))


def test_verdicts_pass_fail_and_listed():
    results = {
        "between:a": [("setup", checked(True, delay=105 * PS))],
        "between:b": [("setup", checked(False, delay=111 * PS))],
        "between:c": [("hold", checked(False, right=False, why="GCLK ends at 1.100 V, not at logic 0"))],
        "between:d": [("hold", checked(True, moved=0.02))],
        "between:e": "ngspice stopped",
    }
    lines, failed = between.verdicts(results, {"between:c", "between:d", "between:gone"})
    print("\n".join(lines))
    assert failed == 4
    assert any(line.startswith("between: pass between:a") and "+5.0%" in line for line in lines)
    assert any(line.startswith("between: FAIL between:b") and "+11.0%" in line for line in lines)
    assert any(line.startswith("between: miss between:c") for line in lines)
    assert any(line.startswith("between: FAIL between:d works but is listed") for line in lines)
    assert any(line.startswith("between: FAIL between:e: could not be tried") for line in lines)
    assert any(line.startswith("between: FAIL between:gone is listed") for line in lines)


@pytest.mark.parametrize("first_works", [True, False])
def test_pulse_point_fails_when_either_pulse_fails(first_works):
    result = [("pulse_W_writes_0", checked(first_works, delay=105 * PS)),
              ("pulse_W_writes_1", checked(not first_works, delay=112 * PS))]
    lines, failed = between.verdicts({"between:w": result}, set())
    print(lines[0])
    assert failed == 1 and lines[0].startswith("between: FAIL between:w")


class GarbledSession:
    """Stands in for an ngspice session whose transients write a file that is not numbers."""

    def __init__(self, deck, folder, root):
        self.folder = folder
        folder.mkdir(parents=True, exist_ok=True)

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        return None

    def transient(self, stimulus, stop, name):
        path = self.folder / f"{name}.txt"
        path.write_text(" time v(gclk)\n 0 0\n 1e-9 garbled\n")
        return path


def test_garbled_trial_names_its_run(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "Session", GarbledSession)
    setup = runs.Setup(CORNER, tmp_path / "none.spice", "exl_wcgate_1", cells.wcgate(), tmp_path, tmp_path / "work")
    monkeypatch.setattr(runs.Setup, "deck", lambda *arguments, **options: None)
    window_rise = cells.windows(cells.wcgate())[0]
    for attempt in (lambda: runs.window_limits(setup, window_rise, 0.0186 * NS, 0.0186 * NS),
                    lambda: runs.race_at(setup, window_rise, 0, 80 * PS, 0.0186 * NS, 0.0186 * NS, "check")):
        with pytest.raises(runs.CharacteriseError) as raised:
            attempt()
        print(raised.value)
        assert "work/window_EN_rise" in str(raised.value) or "work/check" in str(raised.value)
        assert "line 3 is not numbers" in str(raised.value)


def test_check_fails_without_a_library(tmp_path, capsys):
    (tmp_path / "pending").write_text("")
    status = between.main(["--lib", str(tmp_path / "none"), "--pending", str(tmp_path / "pending"),
                           "--extracted", str(tmp_path)])
    out = capsys.readouterr().out
    print(out)
    assert status == 1 and "no such Liberty file" in out


def test_check_fails_on_a_garbled_library(tmp_path, capsys):
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
        folder = tmp_path / "lib" / corner
        folder.mkdir(parents=True)
        text = (VIEWS / f"exlatch_{corner}.lib").read_text().replace("timing_type : setup_falling;", "timing_type : ;", 1)
        (folder / f"exlatch_{corner}.lib").write_text(text)
    (tmp_path / "pending").write_text("")
    status = between.main(["--lib", str(tmp_path / "lib"), "--pending", str(tmp_path / "pending"),
                           "--extracted", str(ROOT / "build/extracted"), "--cell", "exl_gglatch_d2_1"])
    out = capsys.readouterr().out
    print(out)
    assert status == 1 and "between: FAIL" in out


def test_check_fails_without_the_pending_list(tmp_path):
    with pytest.raises(between.BetweenError, match="no pending list"):
        between.pending_keys(tmp_path / "pending")


# the second simulation's cases, against the committed libraries

# CLK and EN with 30 ps slews (50 ps ramps), each case's EN time against CLK (negative: before) and table
CASES = [
    ("typ_1p20V_25C", "setup_rising", "rise_constraint", -45.0, "GCLK stays low for that cycle"),
    ("typ_1p20V_25C", "setup_rising", "rise_constraint", -50.0, "GCLK 185 ps after CLK instead of 79 ps"),
    ("typ_1p20V_25C", "hold_rising", "fall_constraint", -20.0, "GCLK 109 ps late"),
    ("slow_1p08V_125C", "hold_rising", "fall_constraint", -30.0, "GCLK 216 ps late"),
]


@pytest.mark.parametrize("corner, timing_type, table, en_ps, seen", CASES)
def test_second_simulation_cases_are_illegal(corner, timing_type, table, en_ps, seen):
    library_file = Liberty(VIEWS / f"exlatch_{corner}.lib")
    value = library_file.interpolated("exl_wcgate_1", "EN", "CLK", timing_type, table, (0.03, 0.03)) * 1000
    # setup asks EN at least `value` before CLK, hold at least `value` after it
    legal = -en_ps >= value if timing_type.startswith("setup") else en_ps >= value
    print(f"{corner} {timing_type} {table}: {value:.2f} ps; EN at {en_ps:+.0f} ps ({seen}) is "
          f"{'legal' if legal else 'illegal'}")
    assert not legal


# check points from a small library whose tables are planes

LIBRARY_CASE = ROOT / "tests/cases/constraints/between.lib"

# planes of the case library: a + b * related slew + c * constrained slew, in ns
PLANES = {
    ("exl_gglatch_d2_1", "setup_falling", "rise_constraint"): (0.1, 0.2, 0.4),
    ("exl_gglatch_d2_1", "setup_falling", "fall_constraint"): (0.12, 0.3, 0.5),
    ("exl_gglatch_d2_1", "hold_falling", "rise_constraint"): (-0.05, 0.1, -0.2),
    ("exl_gglatch_d2_1", "hold_falling", "fall_constraint"): (-0.04, 0.15, -0.25),
    ("exl_wcgate_1", "setup_rising", "rise_constraint"): (0.08, 0.25, 0.45),
    ("exl_wcgate_1", "setup_rising", "fall_constraint"): (0.02, 0.1, 0.2),
    ("exl_wcgate_1", "hold_rising", "rise_constraint"): (-0.03, -0.2, 0.1),
    ("exl_wcgate_1", "hold_rising", "fall_constraint"): (0.01, 0.05, -0.1),
}

# middles of the index intervals (0.02, 0.05, 0.1, 0.5 ns) that hold 30 ps, 75 ps and 0.35 ns
PAIRS = [(0.035, 0.035), (0.075, 0.075), (0.075, 0.3), (0.3, 0.075)]


# Q_N of the case library allows 7 fF, less than the read driver's A of 5.9 fF and 3 fF of wire
CASE_LOAD = ("Q_N", 0.0089)


def test_check_points_of_a_bit_by_hand():
    found = between.constraint_points(Liberty(LIBRARY_CASE), "typ_1p20V_25C", "exl_gglatch_d2_1")
    for point in found:
        print(f"{point.where()}: {point.value * 1000:.2f} ps")
    points = [point for point in found if not point.load]
    loaded = [point for point in found if point.load and not point.fastest]
    fastest = [point for point in found if point.fastest]
    assert len(found) == len(points) + len(loaded) + len(fastest)

    # the loaded points are the light ones again, with Q_N at the check load
    assert [(point.timing_type, point.table, point.slews, point.value) for point in loaded] == \
        [(point.timing_type, point.table, point.slews, point.value) for point in points]
    assert all(point.load[0] == "Q_N" and point.load[1] == pytest.approx(CASE_LOAD[1]) for point in loaded)
    assert all(point.load_farads == pytest.approx(CASE_LOAD[1] * 1e-12) for point in loaded)
    assert all(point.load_farads == runs.LIGHT_LOAD for point in points)

    # each table's own entry at its fastest slews, 0.02 ns in the case library
    assert sorted((point.timing_type, point.table) for point in fastest) == sorted(
        [(kind, table) for kind in ("setup_falling", "hold_falling") for table in ("rise_constraint", "fall_constraint")]
        + [("min_pulse_width", "rise_constraint")])
    for point in fastest:
        assert point.load == loaded[0].load
        if point.window is None:
            assert point.slews == (0.02, 0.02) and point.value == pytest.approx(0.15 + 0.5 * 0.02, abs=1e-9)
            continue
        low, related, constrained = PLANES[(point.cell, point.timing_type, point.table)]
        assert point.slews == (0.02, 0.02)
        assert point.value == pytest.approx(low + (related + constrained) * 0.02, abs=1e-9)
    assert fastest[0].key == ("between:exl_gglatch_d2_1/typ_1p20V_25C/setup_falling/rise_constraint/D/"
                              "at_0.02_0.02/Q_N_0.0089pF")

    # setup and hold to W falling, for each data edge, at each pair of slews
    races = [point for point in points if point.window is not None]
    expected = sorted((kind, table, pair) for kind in ("setup_falling", "hold_falling")
                      for table in ("rise_constraint", "fall_constraint") for pair in PAIRS)
    found = sorted((point.timing_type, point.table, tuple(round(slew, 9) for slew in point.slews)) for point in races)
    assert found == expected
    for point in races:
        assert point.side == (point.timing_type.startswith("hold"))
        assert point.window.setup.data_rising == (point.table == "rise_constraint")
        low, related, constrained = PLANES[(point.cell, point.timing_type, point.table)]
        hand = low + related * point.slews[0] + constrained * point.slews[1]
        assert point.value == pytest.approx(hand, abs=1e-9)

    # the width of W at three clock slews, each tried with both pulses
    widths = [point for point in points if point.window is None]
    assert [point.slews for point in widths] == [pytest.approx((slew, slew), abs=1e-9) for slew in (0.035, 0.075, 0.3)]
    assert [point.value for point in widths] == pytest.approx([0.15 + 0.5 * 0.035, 0.15 + 0.5 * 0.075, 0.15 + 0.5 * 0.3],
                                                              abs=1e-9)
    assert all([pulse.name for pulse in point.pulses] == ["pulse_W_writes_0", "pulse_W_writes_1"] for point in widths)


def case_with(tmp_path: Path, old: str, new: str) -> Liberty:
    path = tmp_path / "case.lib"
    text = LIBRARY_CASE.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return Liberty(path)


@pytest.mark.parametrize("most, load", [(0.007, 0.0089), (0.012, 0.012), (0.00889, 0.0089), (0.00891, 0.00891)])
def test_check_load_is_the_larger_of_the_library_and_one_read_driver(tmp_path, most, load):
    liberty = case_with(tmp_path, "max_capacitance : 0.007;", f"max_capacitance : {most};")
    found = between.storage_load(liberty, "exl_gglatch_d2_1", "Q_N")
    print(f"max_capacitance {most} pF, read driver and wire 0.0089 pF: check load {found:.6g} pF")
    assert found == pytest.approx(load, abs=1e-12)


@pytest.mark.parametrize("old, new, message", [
    ("      max_capacitance : 0.007;\n", "", "max_capacitance is missing"),
    ("max_capacitance : 0.007;", "max_capacitance : big;", "max_capacitance is not a number"),
    ("max_capacitance : 0.007;", "max_capacitance : 0;", "must both be positive"),
    ("cell (exl_rdrv_1)", "cell (exl_rdrv_2)", "cell exl_rdrv_1: pin A: the cell is missing"),
])
def test_check_load_needs_both_figures(tmp_path, old, new, message):
    liberty = case_with(tmp_path, old, new)
    with pytest.raises(between.BetweenError, match=message) as error:
        between.constraint_points(liberty, "typ_1p20V_25C", "exl_gglatch_d2_1")
    print(error.value)


def test_points_are_tried_at_their_load(monkeypatch):
    tried = []

    def race_at(setup, window, side, limit, related, constrained, name, load):
        tried.append((name, load))
        return checked(True, delay=101 * PS)

    def pulse_at(setup, pulse, width, slew, name, load):
        tried.append((name, load))
        return checked(True, delay=101 * PS)

    monkeypatch.setattr(runs, "race_at", race_at)
    monkeypatch.setattr(runs, "pulse_at", pulse_at)
    points = between.constraint_points(Liberty(LIBRARY_CASE), "typ_1p20V_25C", "exl_gglatch_d2_1")
    for point in points:
        between.try_point(point, None)
    print("\n".join(f"{name}: {load * 1e15:.1f} fF" for name, load in tried))
    assert len({name for name, _ in tried}) == len(tried)
    loads = sorted({round(load * 1e15, 6) for _, load in tried})
    assert loads == [round(runs.LIGHT_LOAD * 1e15, 6), 8.9]
    assert ("window_D_rise_setup_at_0.02_0.02_0.0089pF", pytest.approx(8.9e-15)) in tried


def test_check_points_of_the_clock_gate_close_at_clk_rising():
    points = between.constraint_points(Liberty(LIBRARY_CASE), "typ_1p20V_25C", "exl_wcgate_1")
    print("\n".join(point.key for point in points))
    assert sorted({point.timing_type for point in points}) == ["hold_rising", "setup_rising"]
    assert len(points) == 16 and all(point.related == "CLK" and point.pin == "EN" for point in points)
    point = next(point for point in points if point.timing_type == "setup_rising" and point.table == "rise_constraint"
                 and point.near == (0.075, 0.35))
    assert point.slews == pytest.approx((0.075, 0.3), abs=1e-9)
    assert point.value == pytest.approx(0.08 + 0.25 * 0.075 + 0.45 * 0.3, abs=1e-9)


def test_check_points_need_the_right_closing_edge(tmp_path):
    # a bit whose tables claim W rising as the closing edge has no table that the check can read
    wrong = tmp_path / "wrong.lib"
    wrong.write_text(LIBRARY_CASE.read_text().replace("setup_falling", "setup_rising"))
    with pytest.raises(between.BetweenError, match="timing group is missing") as error:
        between.constraint_points(Liberty(wrong), "typ_1p20V_25C", "exl_gglatch_d2_1")
    print(error.value)


def test_report_line_gives_delays_in_ps():
    line = between.describe("setup", checked(True, delay=105 * PS))
    print(line)
    assert line == "setup: delay 105.00 ps against 100.00 ps with the data clear, +5.0% (limit +10%)"


class SerialPool:
    """Stands in for the process pool, so that a test can replace the trials."""

    def __init__(self, max_workers):
        pass

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        return None

    def map(self, function, tasks):
        return [function(task) for task in tasks]


def check_folders(tmp_path: Path) -> list[str]:
    """Both corners' libraries as the case library, and a netlist with the ports of each cell."""
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
        folder = tmp_path / "lib" / corner
        folder.mkdir(parents=True)
        shutil.copy(LIBRARY_CASE, folder / f"exlatch_{corner}.lib")
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    for cell, ports in (("exl_gglatch_d2_1", "D W W_N Q_N VDD VSS"), ("exl_wcgate_1", "CLK EN GCLK VDD VSS"),
                        ("exl_celem2_1", "A B Y VDD VSS")):
        (extracted / f"{cell}.spice").write_text(f".subckt {cell} {ports}\n.ends {cell}\n")
    (tmp_path / "pending").write_text("")
    return ["--lib", str(tmp_path / "lib"), "--extracted", str(extracted), "--pending", str(tmp_path / "pending"),
            "--limits", str(ROOT / "signoff/exlatch.limits.toml"), "--work", str(tmp_path / "work")]


def test_check_runs_every_point_of_the_library(tmp_path, monkeypatch, capsys):
    tried = []

    def fake_try(point, setup):
        tried.append(point.key)
        return [("setup", checked(True, delay=104 * PS))]

    monkeypatch.setattr(between, "ProcessPoolExecutor", SerialPool)
    monkeypatch.setattr(between, "try_point", fake_try)
    status = between.main(check_folders(tmp_path) + ["--cell", "exl_gglatch_d2_1", "--cell", "exl_wcgate_1"])
    printed = capsys.readouterr().out
    print(printed)
    assert status == 0
    # the bit's points at the light and the check load and at its fastest slews, and the clock gate's
    assert len(tried) == 2 * (19 + 19 + 5 + 16)
    assert "between: 118 of 118 points pass or are listed" in printed
    key = "between:exl_gglatch_d2_1/typ_1p20V_25C/setup_falling/rise_constraint/D/near_0.075_0.35"
    assert f"{key} is {(0.1 + 0.2 * 0.075 + 0.4 * 0.3) * 1000:.2f} ps in the library" in printed


def test_check_of_a_cell_without_constraints_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(between, "ProcessPoolExecutor", SerialPool)
    status = between.main(check_folders(tmp_path) + ["--cell", "exl_celem2_1"])
    printed = capsys.readouterr().out
    print(printed)
    assert status == 1 and "between: FAIL no check point" in printed
