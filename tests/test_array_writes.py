"""Back-to-back write bench tests."""

import re
from pathlib import Path

import pytest

from exlatch.array import writes
from exlatch.array.writes import Timing, WritesError
from exlatch.characterise import measure
from exlatch.characterise.corners import Corner, kit_root, model_lines, osdi_lines
from exlatch.characterise.ngspice import RunError, run_text

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/array/writes"
ARRAY = "exlatch_array_d2"
NETLIST = CASES / f"{ARRAY}.spice"
SLOW = Corner("slow_1p08V_125C", "ss", 1.08, 125)
STATED = Timing(0.923, 0.851, 0.195, 0.4)


def crossings(source: str, vdd: float) -> list[tuple[float, int]]:
    """50% crossings of a PWL source line, in ns, each with the level it goes to."""
    points = re.search(r"pwl\((.*)\)", source)[1].split()
    pairs = [(float(time.rstrip("n")), float(value)) for time, value in zip(points[::2], points[1::2])]
    found = []
    for (start, low), (end, high) in zip(pairs, pairs[1:]):
        if (low - vdd / 2) * (high - vdd / 2) < 0:
            found.append((round(start + (end - start) * (vdd / 2 - low) / (high - low), 6), int(high > low)))
    return found


def sources(text: str) -> dict[str, str]:
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("v_")}


def test_every_word_written_once_right_after_its_complement():
    order = writes.cycles(8, 8)
    print([(cycle.word, cycle.address, hex(cycle.data)) for cycle in order])
    written = [cycle.word for cycle in order if cycle.word is not None]
    assert sorted(written) == list(range(8))
    assert [cycle.word for cycle in order] == [0, 7, None, 1, 6, None, 2, 5, None, 3, 4]

    # check that each write moves every address bit and flips every data bit
    for before, cycle in zip(order, order[1:]):
        if cycle.word is not None:
            assert cycle.address == 7 ^ before.address
    data = [cycle.data for cycle in order if cycle.word is not None]
    assert data == [0xFF, 0x00] * 4
    assert writes.initial(order, 8, 8) == {word: 0xFF ^ cycle.data for cycle in order if (word := cycle.word) is not None}


def test_the_writes_split_into_runs_of_whole_pairs():
    assert writes.parts(8) == [(0, 1), (2, 3)]
    assert writes.parts(4) == [(0,), (1,)] and writes.parts(2) == [(0,)]
    order = writes.cycles(8, 8, (2, 3))
    print([(cycle.word, cycle.address, hex(cycle.data)) for cycle in order])
    assert [cycle.word for cycle in order] == [2, 5, None, 3, 4]
    assert [cycle.address for cycle in order] == [2, 5, 4, 3, 4]
    assert writes.initial(order, 8, 8) == {0: 0, 1: 0, 2: 0, 3: 0, 4: 0xFF, 5: 0xFF, 6: 0, 7: 0}

    # check that the second run starts at word 2's complement address, with its words opposite
    text = writes.deck(NETLIST, ARRAY, SLOW, STATED, kit_root(), (2, 3))
    edges = writes.edge_times(STATED, len(order))
    found = sources(text)
    assert " 0 pwl(0 1.08 " in found["v_wa_0"] and " 0 pwl(0 0 " in found["v_wa_1"]
    assert crossings(found["v_wa_0"], SLOW.vdd)[0] == (round(edges[0] - 0.851, 6), 0)
    assert crossings(found["v_wa_1"], SLOW.vdd)[0] == (round(edges[0] - 0.851, 6), 1)
    initial = dict(re.findall(r"\.ic v\(xarray\.(xword\d+_bit\d+_x)\)=(\S+)", text))
    assert initial["xword2_bit0_x"] == "0" and initial["xword5_bit0_x"] == "1.08" and initial["xword7_bit0_x"] == "0"
    assert "tran 1p " in text and f"{writes.stop_ns(STATED, order):.6g}n" in text


@pytest.mark.parametrize("least, high", [(0.3, 0.4), (0.35, 0.4), (0.36, 0.41), (0.52, 0.57)])
def test_stated_high_phase_is_the_least_with_its_margin_or_the_floor(least, high):
    assert writes.stated_high(least) == pytest.approx(high)


def test_deck_moves_each_input_its_setup_before_the_edge_it_is_sampled_at():
    text = writes.deck(NETLIST, ARRAY, SLOW, STATED, kit_root())
    found = sources(text)
    order = writes.cycles(8, 8)
    edges = writes.edge_times(STATED, len(order))
    clock = crossings(found["v_clk"], SLOW.vdd)
    print(clock[:4], crossings(found["v_wa_0"], SLOW.vdd)[:3])

    # check CLK: 0.4 ns high, 1.1 ns low
    assert clock == [(round(time, 6), level) for edge in edges for time, level in ((edge, 1), (edge + 0.4, 0))]
    assert edges[1] - edges[0] == pytest.approx(1.5)

    # check that every address bit moves at each write, 0.851 ns ahead
    for bit in range(3):
        moves = crossings(found[f"v_wa_{bit}"], SLOW.vdd)
        times = [time for time, _ in moves]
        for edge, cycle in zip(edges, order):
            if cycle.word is not None:
                assert round(edge - 0.851, 6) in times
        assert moves[0] == (round(edges[0] - 0.851, 6), 0)

    # check D at 0.195 ns and WE at 0.923 ns, low for the idle cycles only
    assert crossings(found["v_d_5"], SLOW.vdd)[:2] == [(round(edges[0] - 0.195, 6), 1), (round(edges[1] - 0.195, 6), 0)]
    enable = crossings(found["v_we"], SLOW.vdd)
    assert enable[:3] == [(round(edges[0] - 0.923, 6), 1), (round(edges[2] - 0.923, 6), 0),
                          (round(edges[3] - 0.923, 6), 1)]
    assert enable[-1][1] == 0 and enable[-1][0] > edges[-1] + 0.4


def test_deck_ramps_at_the_static_timing_slew_and_starts_each_word_opposite():
    text = writes.deck(NETLIST, ARRAY, SLOW, STATED, kit_root())
    points = re.search(r"pwl\((.*)\)", sources(text)["v_clk"])[1].split()
    times = [float(time.rstrip("n")) for time in points[::2]]
    assert times[2] - times[1] == pytest.approx(0.05 / 0.6, abs=1e-5)

    initial = dict(re.findall(r"\.ic v\(xarray\.(xword\d+_bit\d+_x)\)=(\S+)", text))
    assert len(initial) == 64
    assert initial["xword0_bit3_x"] == "0" and initial["xword7_bit3_x"] == "1.08"
    assert initial["xword1_bit0_x"] == "0" and initial["xword6_bit7_x"] == "1.08"
    assert "set num_threads=1" in text and "v(xarray.w3)" in text


def test_deck_of_a_netlist_without_its_storage_nodes_fails(tmp_path):
    short = tmp_path / f"{ARRAY}.spice"
    short.write_text("\n".join(line for line in NETLIST.read_text().splitlines() if "xword7_" not in line) + "\n")
    with pytest.raises(WritesError, match="56 stored nodes, not 64"):
        writes.deck(short, ARRAY, SLOW, STATED, kit_root())
    with pytest.raises(RunError, match="no extracted netlist"):
        writes.deck(tmp_path / "none.spice", ARRAY, SLOW, STATED, kit_root())
    with pytest.raises(RunError, match="has no .subckt"):
        writes.deck(NETLIST, "exlatch_array_d4", SLOW, STATED, kit_root())


def canned(folder: Path, timing: Timing, change=None) -> measure.Waveforms:
    """Every write held: GCLK rises 50 ps after each edge, and W starts 100 ps after it and rises in 50 ps
    (30 ps from 20% to 80%) and falls in 80 ps, a high phase later, so that W is 15 ps wider than the
    high phase at half the swing. Each bit ends written.

    change(columns) may rewrite the columns before they are written out."""
    order = writes.cycles(8, 8)
    edges = writes.edge_times(timing, len(order))
    stop = writes.stop_ns(timing, order)
    times = sorted({0.0, stop} | {round(edge + offset, 6) for edge in edges
                                  for offset in (0.03, 0.07, 0.1, 0.15, 0.1 + timing.high, 0.18 + timing.high)})
    columns = {}
    for edge, cycle in zip(edges, order):
        if cycle.word is None:
            continue
        rise, fall = edge + 0.1, edge + 0.1 + timing.high
        columns[f"v(xarray.w{cycle.word})"] = [SLOW.vdd * (min(1, max(0, (time - rise) / 0.05))
                                                           - min(1, max(0, (time - fall) / 0.08))) for time in times]
        columns[f"v(xarray.gclk{cycle.word})"] = [SLOW.vdd * (min(1, max(0, (time - edge - 0.03) / 0.04))
                                                              - min(1, max(0, (time - fall) / 0.04))) for time in times]
        for bit in range(8):
            columns[f"v(xarray.xword{cycle.word}_bit{bit}_x)"] = [SLOW.vdd * (cycle.data >> bit & 1)] * len(times)
    if change:
        change(columns)
    path = folder / "writes.txt"
    lines = [" ".join(["time", *columns])]
    lines += [" ".join(f"{value:.6e}" for value in [time * 1e-9, *(column[index] for column in columns.values())])
              for index, time in enumerate(times)]
    path.write_text("\n".join(lines) + "\n")
    return measure.read_wrdata(path, "canned")


def test_every_write_of_the_canned_run_holds(tmp_path):
    found = writes.writes(canned(tmp_path, STATED), ARRAY, SLOW, STATED, 8, 8)
    print("\n".join(write.text for write in found))
    assert [write.word for write in found] == [0, 7, 1, 6, 2, 5, 3, 4]
    assert all(not write.lost and write.w_peak == pytest.approx(1.08) for write in found)
    assert all(write.w_width_ns == pytest.approx(0.415) for write in found)
    assert all(write.gclk_ps == pytest.approx(50) and write.w_edge_ps == pytest.approx(30) for write in found)


@pytest.mark.parametrize("share, lost", [(0.09, ()), (0.11, (2,))])
def test_a_bit_just_past_its_share_is_lost(tmp_path, share, lost):
    # word 1 is written with 0xff; bit 2 ends short of the rail by a share of the swing
    def change(columns):
        columns["v(xarray.xword1_bit2_x)"][-1] = SLOW.vdd * (1 - share)

    found = {write.word: write for write in writes.writes(canned(tmp_path, STATED, change), ARRAY, SLOW, STATED, 8, 8)}
    print(found[1].text)
    assert found[1].data == 0xFF and found[1].lost == lost


def test_a_low_bit_that_ends_high_is_lost(tmp_path):
    # word 7 is written with 0x00, so a bit that ends high kept its old value
    def change(columns):
        columns["v(xarray.xword7_bit0_x)"][-1] = SLOW.vdd * 0.89

    found = {write.word: write for write in writes.writes(canned(tmp_path, STATED, change), ARRAY, SLOW, STATED, 8, 8)}
    assert found[7].data == 0 and found[7].lost == (0,)


def test_a_word_line_that_stops_short_has_no_width(tmp_path):
    def change(columns):
        columns["v(xarray.w3)"] = [value * 0.45 for value in columns["v(xarray.w3)"]]

    found = {write.word: write for write in writes.writes(canned(tmp_path, STATED, change), ARRAY, SLOW, STATED, 8, 8)}
    print(found[3].text)
    assert found[3].w_width_ns is None and found[3].w_peak == pytest.approx(0.486)
    assert found[3].w_edge_ps is None and found[3].gclk_ps == pytest.approx(50)
    assert "no 20-80% edge, never past half the swing" in found[3].text


def test_a_clock_gate_that_stays_low_has_no_delay(tmp_path):
    def change(columns):
        columns["v(xarray.gclk6)"] = [0.0] * len(columns["v(xarray.gclk6)"])

    found = {write.word: write for write in writes.writes(canned(tmp_path, STATED, change), ARRAY, SLOW, STATED, 8, 8)}
    assert found[6].gclk_ps is None and "GCLK never rises" in found[6].text
    assert writes.spread([write.gclk_ps for write in found.values()], "ps") == "50 to 50 ps (1 never)"
    assert writes.spread([None], "ps") == "never"


@pytest.mark.parametrize("values", [[30.4, 9.6, 20.0], [9.6, 20.0, 30.4], [30.4, None, 9.6]])
def test_spread_takes_the_least_and_greatest_in_any_order(values):
    missing = " (1 never)" if None in values else ""
    assert writes.spread(values, "ps") == f"10 to 30 ps{missing}"


def test_a_missing_column_fails(tmp_path):
    def change(columns):
        del columns["v(xarray.xword4_bit7_x)"]

    with pytest.raises(measure.MeasureError, match="no vector v\\(xarray.xword4_bit7_x\\)"):
        writes.writes(canned(tmp_path, STATED, change), ARRAY, SLOW, STATED, 8, 8)


def test_lost_writes_fail_unless_listed_and_listed_ones_must_fail():
    def write(word, lost):
        return writes.Write(ARRAY, SLOW.name, word, 0xFF, lost, 120.0, 1.0, 150.0, 0.3)

    results = [write(0, ()), write(3, (1,)), write(4, (0, 1)), write(5, ())]
    keys = [item.key for item in results]
    lines, failed = writes.verdicts(results, {keys[3], keys[2], f"writes:{ARRAY}/{SLOW.name}/word6"})
    print("\n".join(lines))
    assert failed == 3
    assert lines[0].startswith("writes: pass") and lines[1].startswith("writes: FAIL")
    assert lines[2].startswith("writes: miss") and "listed in signoff/pending" in lines[2]
    assert lines[3].startswith("writes: FAIL") and lines[3].endswith("but listed in signoff/pending")
    assert "word6 is listed in signoff/pending but was not measured" in lines[4]


def test_setups_are_the_static_timing_with_the_margin(tmp_path):
    figures = {ARRAY: {SLOW.name: {"setup_we_ns": 0.923, "setup_wa_ns": 0.8505, "setup_d_ns": 0.195,
                                   "least_high_ns": 0.378, "read_access_ns": 1.0}}}
    found = writes.setups_of(figures, ARRAY, SLOW.name)
    print(found)
    assert found == Timing(0.943, 0.871, 0.215, writes.HIGH_CEILING_NS)
    with pytest.raises(WritesError, match="no figures of exlatch_array_d4"):
        writes.setups_of(figures, "exlatch_array_d4", SLOW.name)
    del figures[ARRAY][SLOW.name]["setup_d_ns"]
    with pytest.raises(WritesError, match="has no setup_d_ns"):
        writes.setups_of(figures, ARRAY, SLOW.name)
    figures[ARRAY][SLOW.name]["setup_d_ns"] = "0.195"
    with pytest.raises(WritesError, match="has no setup_d_ns"):
        writes.setups_of(figures, ARRAY, SLOW.name)


@pytest.mark.parametrize("timing, fits", [(Timing(1.01, 0.8, 0.2, 0.4), True), (Timing(1.02, 0.8, 0.2, 0.4), False),
                                          (Timing(0.9, 0.0, 0.2, 0.4), False), (Timing(0.9, 0.8, 0.2, 0.85), True),
                                          (Timing(0.9, 0.8, 0.2, 0.86), False)])
def test_setups_and_high_phase_must_fit_the_bench(timing, fits):
    if fits:
        assert writes.fits(timing, "made-up") == timing
    else:
        with pytest.raises(WritesError, match="does not fit|lies outside"):
            writes.fits(timing, "made-up")


STATED_TABLE = {(ARRAY, "typ_1p20V_25C"): Timing(0.622, 0.574, 0.137, 0.4),
                (ARRAY, SLOW.name): Timing(0.943, 0.871, 0.216, 0.53),
                ("exlatch_array_d4", "typ_1p20V_25C"): Timing(0.621, 0.575, 0.137, 0.41),
                ("exlatch_array_d4", SLOW.name): Timing(0.943, 0.874, 0.216, 0.62)}


def test_table_states_its_run_and_reads_back(tmp_path):
    text = writes.table(STATED_TABLE, "the made-up run")
    print(text)
    assert text.startswith(".. Generated by ``python -m exlatch.array.writes --search`` from the made-up run")
    path = tmp_path / "write_timing.rst"
    path.write_text(text)
    assert writes.read_table(path) == STATED_TABLE
    with pytest.raises(WritesError, match="no stated write timing of exlatch_array_d4 slow"):
        writes.table({key: value for key, value in STATED_TABLE.items() if key != ("exlatch_array_d4", SLOW.name)},
                     "run")


@pytest.mark.parametrize("old, new, match", [
    ("Least CLK high phase (ns)", "Least high phase (ns)", "does not give one figure"),
    ("0.530", "0.53x", "not figures"),
    ("0.620", "", "does not give one figure"),
    ("Corner ", "Corners", "no Array and Corner rows"),
    ("0.620", "0.900", "lies outside"),
])
def test_garbled_table_fails(tmp_path, old, new, match):
    path = tmp_path / "write_timing.rst"
    path.write_text(writes.table(STATED_TABLE, "run").replace(old, new, 1))
    with pytest.raises(WritesError, match=match):
        writes.read_table(path)
    with pytest.raises(WritesError, match="no stated write timing"):
        writes.read_table(tmp_path / "none.rst")


def fake_run(thresholds: dict, calls: list):
    """A mapper whose writes hold from a threshold high phase of each array and corner."""
    def mapper(function, tasks):
        assert function is writes.run_one
        for _, array, corner, timing, folder, pairs in tasks:
            calls.append((array, corner.name, timing.high, pairs))
            holds = timing.high >= thresholds[array, corner.name] - 1e-9
            yield [writes.Write(array, corner.name, 0, 0xFF, () if holds else (3,), 120.0, 1.0, 150.0, 0.3)]
    return mapper


def search_tasks(tmp_path) -> list[tuple]:
    typical = Corner("typ_1p20V_25C", "tt", 1.2, 25)
    return [(CASES / f"{array}.spice", array, corner, Timing(0.6, 0.5, 0.14, 0.8), tmp_path / array / corner.name)
            for array in (ARRAY, "exlatch_array_d4") for corner in (typical, SLOW)]


def test_search_finds_each_least_high_phase_on_its_grid(tmp_path):
    thresholds = {(ARRAY, "typ_1p20V_25C"): 0.2, (ARRAY, SLOW.name): 0.473,
                  ("exlatch_array_d4", "typ_1p20V_25C"): 0.36, ("exlatch_array_d4", SLOW.name): 0.79}
    calls = []
    found = writes.search(search_tasks(tmp_path), fake_run(thresholds, calls))
    print(found, len(calls))
    assert found == {(ARRAY, "typ_1p20V_25C"): 0.35, (ARRAY, SLOW.name): 0.48,
                     ("exlatch_array_d4", "typ_1p20V_25C"): 0.36, ("exlatch_array_d4", SLOW.name): 0.79}

    # check that a phase that holds at once is tried only with the ceiling, each point in both runs,
    # and that the rest narrow to 10 ps
    assert [(high, pairs) for array, corner, high, pairs in calls if (array, corner) == (ARRAY, "typ_1p20V_25C")] \
        == [(0.35, (0, 1)), (0.35, (2, 3)), (0.8, (0, 1)), (0.8, (2, 3))]
    for key, least in found.items():
        tried = sorted(high for array, corner, high, _ in calls if (array, corner) == key)
        if least > 0.35:
            assert round(least - 0.01, 6) in tried and least in tried
    assert len(calls) <= 4 * 24


def test_search_takes_a_point_as_lost_when_one_run_loses_a_write(tmp_path):
    calls = []
    mapper = fake_run({key: 0.3 for key in ((ARRAY, "typ_1p20V_25C"), (ARRAY, SLOW.name),
                                            ("exlatch_array_d4", "typ_1p20V_25C"), ("exlatch_array_d4", SLOW.name))},
                      calls)

    # lose a write in the second run of the depth-4 array at the slow corner below 0.6 ns
    def second_run_loses(function, tasks):
        for task, found in zip(tasks, mapper(function, tasks)):
            lost = task[1] == "exlatch_array_d4" and task[2].name == SLOW.name and task[5] == (2, 3) \
                and task[3].high < 0.6
            yield [writes.Write(task[1], task[2].name, 4, 0, (0,), 120.0, 1.0, 150.0, 0.3)] if lost else found

    found = writes.search(search_tasks(tmp_path), second_run_loses)
    print(found)
    assert found["exlatch_array_d4", SLOW.name] == 0.6 and found[ARRAY, SLOW.name] == 0.35


def test_search_fails_when_the_ceiling_loses_a_write(tmp_path):
    thresholds = {key: 0.5 for key in ((ARRAY, "typ_1p20V_25C"), (ARRAY, SLOW.name),
                                       ("exlatch_array_d4", "typ_1p20V_25C"))}
    thresholds["exlatch_array_d4", SLOW.name] = 0.81
    with pytest.raises(WritesError, match="exlatch_array_d4 slow_1p08V_125C: a write is lost at the ceiling"):
        writes.search(search_tasks(tmp_path), fake_run(thresholds, []))


def test_missing_or_garbled_figures_fail(tmp_path, capsys):
    with pytest.raises(WritesError, match="no static timing"):
        writes.read_figures(tmp_path / "timing.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"exlatch_array_d2": {')
    with pytest.raises(WritesError):
        writes.read_figures(garbled)

    pending = tmp_path / "pending"
    pending.write_text("")
    status = writes.main([ARRAY, "--search", "--run", "run", "--timing", str(tmp_path / "timing.json"),
                          "--limits", str(ROOT / "signoff/exlatch.limits.toml")])
    assert status == 1 and "no static timing" in capsys.readouterr().err
    status = writes.main([ARRAY, "--stated", str(tmp_path / "none.rst"), "--pending", str(pending),
                          "--limits", str(ROOT / "signoff/exlatch.limits.toml")])
    assert status == 1 and "no stated write timing" in capsys.readouterr().err


def test_search_needs_a_run(capsys):
    with pytest.raises(SystemExit):
        writes.main([ARRAY, "--search"])
    assert "--search needs --run" in capsys.readouterr().err


def test_table_without_an_array_fails(tmp_path, capsys):
    stated = tmp_path / "write_timing.rst"
    stated.write_text(writes.table({key: value for key, value in STATED_TABLE.items() if key[0] == ARRAY}, "run"))
    pending = tmp_path / "pending"
    pending.write_text("")
    status = writes.main(["exlatch_array_d4", "--stated", str(stated), "--pending", str(pending),
                          "--limits", str(ROOT / "signoff/exlatch.limits.toml")])
    assert status == 1 and "states no write timing of exlatch_array_d4" in capsys.readouterr().err


def test_missing_netlist_fails_before_any_run(tmp_path, capsys):
    stated = tmp_path / "write_timing.rst"
    stated.write_text(writes.table(STATED_TABLE, "run"))
    pending = tmp_path / "pending"
    pending.write_text("")
    status = writes.main([ARRAY, "--stated", str(stated), "--pending", str(pending), "--extracted", str(tmp_path),
                          "--limits", str(ROOT / "signoff/exlatch.limits.toml"), "--work", str(tmp_path / "work")])
    assert status == 1 and "no extracted netlist" in capsys.readouterr().err


def test_the_lone_extracted_bit_stores_d_on_the_node_that_the_bench_reads(tmp_path):
    # a second simulation of the bench's sense: X takes D through the open write gate and
    # keeps it after W falls, with Q_N at the other rail
    netlist = ROOT / "build/extracted/exl_gglatch_d2_1.spice"
    if not netlist.is_file():
        pytest.fail(f"no extracted netlist {netlist}; run make extract to write it")
    typical = Corner("typ_1p20V_25C", "tt", 1.2, 25)
    root = kit_root()
    pulses = [(0.2, 0.7), (1.2, 1.7)]
    w = " ".join(f"{rise}n 0 {rise + 0.05:g}n 1.2 {fall}n 1.2 {fall + 0.05:g}n 0" for rise, fall in pulses)
    w_n = " ".join(f"{rise}n 1.2 {rise + 0.05:g}n 0 {fall}n 0 {fall + 0.05:g}n 1.2" for rise, fall in pulses)
    text = "\n".join([
        "* lone bit written with 1, then 0", *model_lines(typical, root), f".include {netlist}",
        ".option klu method=gear reltol=1e-3", "vdd_supply VDD 0 1.2", "vss_supply VSS 0 0",
        "v_d d 0 pwl(0 1.2 1n 1.2 1.05n 0)", f"v_w w 0 pwl(0 0 {w})", f"v_w_n w_n 0 pwl(0 1.2 {w_n})",
        "xbit d w w_n q_n VDD VSS exl_gglatch_d2_1", ".ic v(xbit.x)=0",
        ".control", *osdi_lines(root), "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "tran 1p 2.2n 0 5p", "wrdata bit.txt v(xbit.x) v(q_n)", "quit", ".endc", ".end"]) + "\n"
    run_text(text, tmp_path, "bit")
    wave = measure.read_wrdata(tmp_path / "bit.txt", "lone bit")
    first = [measure.value_at(wave.time, wave[name], 0.95e-9) for name in ("v(xbit.x)", "v(q_n)")]
    last = [wave[name][-1] for name in ("v(xbit.x)", "v(q_n)")]
    print(f"after the write of 1: X {first[0]:.3f} V, Q_N {first[1]:.3f} V; of 0: X {last[0]:.3f} V, "
          f"Q_N {last[1]:.3f} V")
    assert first[0] > 1.2 * (1 - writes.HELD_SHARE) and first[1] < 1.2 * writes.HELD_SHARE
    assert last[0] < 1.2 * writes.HELD_SHARE and last[1] > 1.2 * (1 - writes.HELD_SHARE)


def test_the_guide_states_at_least_the_setups_of_the_static_timing_of_the_build():
    summary = ROOT / "build/array_timing/timing.json"
    if not summary.is_file():
        pytest.fail(f"no {summary}; run make array-timing to write it")
    figures = writes.read_figures(summary)
    stated = writes.read_table(ROOT / "doc/write_timing.rst")
    assert {array for array, _ in stated} == {"exlatch_array_d2", "exlatch_array_d4"}
    for (array, corner), timing in stated.items():
        wanted = writes.setups_of(figures, array, corner)
        print(f"{array} {corner}: stated {timing}, static timing with the margin {wanted}")
        assert timing.setup_we >= wanted.setup_we and timing.setup_wa >= wanted.setup_wa
        assert timing.setup_d >= wanted.setup_d and timing.high >= writes.HIGH_FLOOR_NS
