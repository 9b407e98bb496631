"""Array strike bench tests: the search over strike times, the picks, the slice's wiring and its inputs."""

import shutil
from pathlib import Path

import pytest

from exlatch.characterise import measure
from exlatch.study import qcrit, strike, strike_array
from exlatch.study.guard import Simulator

CASES = Path(__file__).parent / "cases" / "strike"
D2_CELLS = ("exl_wcgate_1", "exl_wldrv_1", "exl_gglatch_d2_1", "exl_rdrv_1", "sg13g2_nor4_1")


def thresholds(least):
    """A word that is corrupted at each time by at least that time's charge, and a record of the runs."""
    runs = []

    def corrupts(charge, moment):
        runs.append((charge, moment))
        return charge >= least[moment]

    return corrupts, runs


# the search over times

@pytest.mark.parametrize("least", [{1.0: 10.0, 2.0: 12.0, 3.0: 40.0}, {1.0: 40.0, 2.0: 12.0, 3.0: 10.0}])
def test_most_sensitive_time_in_either_order(least):
    corrupts, runs = thresholds(least)
    charge, moment = strike.least_over_times(corrupts, list(least))
    print(f"least {charge:.3f} fC at {moment}, {len(runs)} runs")
    assert 10.0 <= charge <= 10.0 * qcrit.RESOLUTION
    assert least[moment] == 10.0


@pytest.mark.parametrize("order", [[1.0, 2.0, 3.0], [3.0, 2.0, 1.0]])
def test_equal_times_keep_the_middle_one(order):
    corrupts, runs = thresholds({1.0: 20.0, 2.0: 20.0, 3.0: 20.0})
    charge, moment = strike.least_over_times(corrupts, order)
    assert moment == 2.0 and 20.0 <= charge <= 20.0 * qcrit.RESOLUTION
    # the middle time searched first, then the earlier of the other two
    assert [moment for _, moment in runs][-2:] == [1.0, 3.0]


def test_search_order_from_the_middle_outwards():
    assert strike.search_order([5.0, 1.0, 2.0, 4.0, 3.0]) == [3.0, 2.0, 4.0, 1.0, 5.0]
    assert strike.search_order([4.0, 1.0, 3.0, 2.0]) == [2.0, 1.0, 3.0, 4.0]


@pytest.mark.parametrize("answer", [0.3, 6.0, 29.0, 31.0, 199.0])
def test_search_finds_the_least_charge_at_one_time(answer):
    corrupts, runs = thresholds({5.0: answer})
    charge, moment = strike.least_over_times(corrupts, [5.0])
    print(f"answer {answer} fC: found {charge:.4f} fC in {len(runs)} runs")
    assert answer <= charge <= answer * qcrit.RESOLUTION and moment == 5.0


def test_search_that_never_corrupts_prints_the_limit():
    corrupts, runs = thresholds({1.0: 201.0, 2.0: 250.0})
    charge, moment = strike.least_over_times(corrupts, [1.0, 2.0])
    print(f"printed {charge} fC after {len(runs)} runs")
    assert charge == qcrit.LIMIT_FC and moment is None
    assert runs == [(qcrit.LIMIT_FC, 1.0), (qcrit.LIMIT_FC, 2.0)]
    line = strike.progress(strike.Result("w_unaddressed_early", charge, moment, len(runs), 1.0, "early"))
    print(line)
    assert f"holds at the {qcrit.LIMIT_FC:g} fC limit" in line and " = " not in line


def test_a_time_that_corrupts_only_at_the_limit():
    corrupts, _ = thresholds({1.0: 250.0, 2.0: 199.5})
    charge, moment = strike.least_over_times(corrupts, [1.0, 2.0])
    assert moment == 2.0 and 199.5 <= charge <= qcrit.LIMIT_FC


def test_search_strikes_a_time_that_cannot_undercut_once():
    corrupts, runs = thresholds({1.0: 10.0, 2.0: 100.0})
    strike.least_over_times(corrupts, [1.0, 2.0])
    print(runs)
    assert [charge for charge, moment in runs if moment == 2.0] == [pytest.approx(10.0, rel=0.03)]


@pytest.mark.parametrize("least", [{1.0: 0.0}, {1.0: 10.0, 2.0: 0.0}])
def test_search_refuses_a_corruption_near_zero(least):
    corrupts, _ = thresholds(least)
    with pytest.raises(strike.StrikeError, match="floor"):
        strike.least_over_times(corrupts, list(least))


def test_search_needs_a_time():
    corrupts, _ = thresholds({})
    with pytest.raises(strike.StrikeError, match="strike time"):
        strike.least_over_times(corrupts, [])


# the strike times

def test_window_runs_from_before_the_edge_to_the_opening():
    opens = strike.CLOCK_RISES + 245e-12
    times = strike.strike_times(opens)
    window = times["window"]
    print(f"{len(window)} window points from {window[0] * 1e9:.3f} to {window[-1] * 1e9:.3f} ns")
    assert window[0] == pytest.approx(strike.CLOCK_RISES - 300e-12)
    assert window[-1] <= opens < window[-1] + strike.WINDOW_STEP
    assert len(window) == 28
    assert times["early"] == (pytest.approx(opens + 100e-12),)
    assert times["late"] == (pytest.approx(strike.CLOCK_RISES + strike.HIGH_PHASE - 300e-12),)


@pytest.mark.parametrize("after_ps", [-1.0, 600.5])
def test_an_opening_outside_the_high_phase_is_refused(after_ps):
    with pytest.raises(strike.StrikeError, match="outside the high phase"):
        strike.strike_times(strike.CLOCK_RISES + after_ps * 1e-12)


# the picks and the ratios

def results(word_fc, bit_fc, kit_fc, order):
    made = [strike.Result("gate_m_unaddressed_early", word_fc, 1e-9, 10, 1.0, "early"),
            strike.Result("w_unaddressed_late", word_fc * 3, 1.4e-9, 10, 1.0, "late"),
            strike.Result("en_addressed_window", word_fc * 2, 0.36e-9, 30, 1.0, "window"),
            strike.Result("bit0_x_unaddressed_hold", bit_fc, 1.2e-9, 10, 1.0, "hold"),
            strike.Result("bit1_x_unaddressed_hold", bit_fc * 1.5, 1.2e-9, 10, 1.0, "hold"),
            strike.Result("kit_qint_1", kit_fc, None, 10, 1.0),
            strike.Result("kit_qint_0", kit_fc * 1.2, None, 10, 1.0)]
    return made if order else made[::-1]


@pytest.mark.parametrize("order", [True, False])
def test_weakest_of_each_kind_in_either_order(order):
    found = results(12.0, 10.0, 9.0, order)
    figures, name = strike.figures_of(found, {"bit0_x_unaddressed_hold", "bit1_x_unaddressed_hold"},
                                      {"kit_qint_1", "kit_qint_0"}, strike.strike_times(strike.CLOCK_RISES + 245e-12))
    print(figures)
    assert name == "gate_m_unaddressed_early"
    assert figures["word_weakest_fc"] == 12.0 and figures["bit_weakest_fc"] == 10.0 and figures["kit_weakest_fc"] == 9.0
    assert figures["x_0_fc"] == 10.0 and figures["x_1_fc"] == 15.0
    # the window search prints its time from the clock edge, the others do not
    assert figures["en_addressed_window_ps"] == pytest.approx(-140.0)
    assert "gate_m_unaddressed_early_ps" not in figures


@pytest.mark.parametrize("word_fc, passes", [(19.8, False), (20.2, True)])
def test_word_over_bit_just_either_side_of_two(word_fc, passes):
    found = results(word_fc, 10.0, 5.0, True)
    figures, _ = strike.figures_of(found, {"bit0_x_unaddressed_hold", "bit1_x_unaddressed_hold"},
                                   {"kit_qint_1", "kit_qint_0"}, strike.strike_times(strike.CLOCK_RISES + 245e-12))
    print(f"word_over_bit {figures['word_over_bit']:.3f}, weakest_word_ratio {figures['weakest_word_ratio']:.3f}")
    assert figures["word_over_bit"] == pytest.approx(word_fc / 10.0)
    assert (figures["word_over_bit"] >= 2.0) == passes
    assert figures["weakest_word_ratio"] == pytest.approx(word_fc / 5.0)


def test_weakest_of_nothing_fails():
    with pytest.raises(strike.StrikeError, match="no figure"):
        strike.weakest({}, [])


def test_a_garbled_bit_search_name_is_refused():
    with pytest.raises(strike.StrikeError, match="not a bit search"):
        strike.bit_figure("bit_x_hold")


# the slice's inputs

def test_wiring_of_the_least_loaded_word_by_hand():
    kind = strike.kind_of("exlatch_array_d2")
    blocks = {cell: strike.subckt_lines(CASES / "word_cells.spice", cell) for cell in D2_CELLS}
    word, wire = strike.wiring("exlatch_array_d2", CASES / "word_array.spice", kind, blocks)
    # word 0 carries 21 - 2 - 8 x 0.1 on W and 19 - 2 - 8 x 0.2 on W_N, word 1 less
    print(word, wire)
    assert word == 1
    assert wire["w"] == pytest.approx(15 - 2 - 0.8)
    assert wire["w_n"] == pytest.approx(16 - 2 - 1.6)
    assert wire["en"] == pytest.approx(2 - 1.0 - 0.5)
    assert wire["gclk"] == pytest.approx(2 - 0.25 - 0.75)
    assert wire["q0"] == pytest.approx(0.9 - 0.3 - 0.4)
    assert wire["q1"] == pytest.approx(0.8 - 0.3 - 0.4)


def test_pin_load_of_a_capacitor_bit_by_hand(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    kind = strike.kind_of("exlatch_array_d2")
    found = strike.Slice("exlatch_array_d2", kind, CASES / "capacitor_bit.spice",
                         ["xbit0 d0 w w_n q0 VDD VSS cap_bit", "xread0 q0 VSS VDD z0 VDD VSS cap_read"],
                         {}, {}, 0, {}, {}, 1.2)
    loads = strike.pin_loads(found, Simulator([], [], 1.2), tmp_path)
    print(loads)
    assert loads["w"] == pytest.approx(2.0, rel=0.01)
    assert loads["w_n"] == pytest.approx(3.0, rel=0.01)


def test_a_node_the_slice_does_not_have():
    found = strike.Slice("exlatch_array_d2", strike.kind_of("exlatch_array_d2"), CASES / "word_cells.spice", [],
                         {"gate_m": "gate_m", "w": "w"}, {"bit0": ("bit0_x",)}, 0, {}, {}, 1.2)
    assert found.node("gate_m") == "gate_m"
    with pytest.raises(strike.StrikeError, match="no node gate_q"):
        found.node("gate_q")
    with pytest.raises(strike.StrikeError, match="no node bit3_x"):
        strike.bit_node(found, "bit3_x")


@pytest.mark.parametrize("name, match", [("absent.spice", "no extracted netlist"),
                                         ("unended.spice", "ends inside"),
                                         ("word_cells.spice", "no .subckt")])
def test_a_missing_or_cut_netlist_fails(name, match):
    with pytest.raises(strike.StrikeError, match=match):
        strike.subckt_lines(CASES / name, "exlatch_array_d2")


def test_a_garbled_capacitor_fails():
    lines = strike.subckt_lines(CASES / "garbled_capacitor.spice", "exlatch_array_d2")
    with pytest.raises(strike.StrikeError, match="cannot read the capacitor"):
        strike.net_capacitance(lines, "garbled")


def test_an_array_without_the_word_nets_fails():
    kind = strike.kind_of("exlatch_array_d2")
    blocks = {cell: strike.subckt_lines(CASES / "word_cells.spice", cell) for cell in D2_CELLS}
    with pytest.raises(strike.StrikeError, match="no net"):
        strike.wiring("exlatch_array_d2", CASES / "no_enable.spice", kind, blocks)


def test_an_unknown_array_or_word_is_refused():
    with pytest.raises(strike.StrikeError, match="no word row"):
        strike.kind_of("nokit_array")
    with pytest.raises(strike.StrikeError, match="no word"):
        strike.decoder_levels("half-addressed")


@pytest.mark.parametrize("text, match", [("", "empty"), ("time v(q0) v(q1)\n0 1.2 0\n1e-9 1.2 x\n", "not numbers"),
                                         ("time v(q0)\n0 1.2\n1e-9 1.2\n", "no vector v\\(q1\\)")])
def test_a_missing_or_garbled_waveform_fails(tmp_path, text, match):
    path = tmp_path / "slice.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=match):
        wave = measure.read_wrdata(path, "made-up")
        strike.corrupted(wave, strike.kind_of("exlatch_array_d2"), "unaddressed", 1.2)
    with pytest.raises(measure.MeasureError, match="wrote no"):
        measure.read_wrdata(tmp_path / "absent.txt", "made-up")


@pytest.mark.parametrize("word, q0, q1, lost", [("unaddressed", 1.2, 0.0, False), ("unaddressed", 1.2, 0.7, True),
                                                ("addressed", 0.0, 1.2, False), ("addressed", 1.2, 1.2, True)])
def test_corruption_is_judged_against_the_word(tmp_path, word, q0, q1, lost):
    # Q_N of bit 0 stands at 1.2 V while it holds 0; the addressed word must take the complement
    path = tmp_path / "slice.txt"
    path.write_text(f"time v(q0) v(q1)\n0 1.2 0\n2.5e-9 {q0} {q1}\n")
    wave = measure.read_wrdata(path, "made-up")
    assert strike.corrupted(wave, strike.kind_of("exlatch_array_d2"), word, 1.2) == lost


# the second simulation's verdict

@pytest.mark.parametrize("array_fc, agrees", [(10.0, True), (10.25, True), (9.75, True),
                                              (20.0, False), (5.0, False), (10.4, False), (9.6, False)])
def test_array_against_slice(array_fc, agrees):
    """An array that needs twice or half the slice's charge, or 4% more or less, fails the check."""
    least = 10.0
    below, above = least * (1 - strike_array.MARGIN), least * (1 + strike_array.MARGIN)
    ok, text = strike_array.verdict(least, below < array_fc, above < array_fc)
    print(f"array {array_fc} fC: {text}")
    assert ok == agrees


# the search from a hint, and the parts of one node's search

@pytest.mark.parametrize("answer, hint, most", [(20.0, 20.1, 2), (20.0, 40.0, 14), (20.0, 10.0, 14), (5.0, 150.0, 20)])
def test_search_from_a_hint(answer, hint, most):
    corrupts, runs = thresholds({1.0: answer})
    found = strike.least_from(lambda charge: corrupts(charge, 1.0), hint)
    print(f"answer {answer}, hint {hint}: {found:.4f} fC in {len(runs)} runs")
    assert answer <= found <= answer * qcrit.RESOLUTION
    assert len(runs) <= most


def test_search_from_a_hint_that_holds_at_the_limit():
    corrupts, runs = thresholds({1.0: 250.0})
    assert strike.least_from(lambda charge: corrupts(charge, 1.0), qcrit.LIMIT_FC) == qcrit.LIMIT_FC
    assert runs == [(qcrit.LIMIT_FC, 1.0)]
    corrupts, runs = thresholds({1.0: 250.0})
    assert strike.least_from(lambda charge: corrupts(charge, 1.0), 150.0) == qcrit.LIMIT_FC
    assert runs[-1] == (qcrit.LIMIT_FC, 1.0)


def test_search_from_a_hint_known_to_flip_does_not_run_it():
    corrupts, runs = thresholds({1.0: 20.0})
    strike.least_from(lambda charge: corrupts(charge, 1.0), 20.1, flipped=True)
    assert (20.1, 1.0) not in runs


def test_search_from_a_hint_refuses_a_corruption_near_zero():
    corrupts, _ = thresholds({1.0: 0.0})
    with pytest.raises(strike.StrikeError, match="floor"):
        strike.least_from(lambda charge: corrupts(charge, 1.0), 10.0)


class Made:
    """A node's search whose word is corrupted by at least a fixed charge for each part and time."""

    node, word = "gate_m", "unaddressed"

    def __init__(self, least):
        self.least = least
        self.parts = tuple(strike.Part(when, tuple(times), (True,) * len(times)) for when, times in least.items())
        self.runs = []

    def name(self, when):
        return f"{self.node}_{self.word}_{when}"

    def corrupts(self, part, charge, moment, trial):
        self.runs.append((part.when, charge))
        return charge >= self.least[part.when][moment]


def test_each_part_of_a_search_gives_its_figure():
    made = Made({"early": {1.0: 13.0}, "late": {1.2: 13.1}, "window": {0.2: 40.0, 0.5: 9.0, 0.7: 11.0}})
    results = strike.perform(made)
    for result in results:
        print(strike.progress(result))
    assert [result.name for result in results] == ["gate_m_unaddressed_early", "gate_m_unaddressed_late",
                                                   "gate_m_unaddressed_window"]
    assert [result.moment for result in results] == [1.0, 1.2, 0.5]
    for result, answer in zip(results, (13.0, 13.1, 9.0)):
        assert answer <= result.charge_fc <= answer * qcrit.RESOLUTION
    # the late figure starts from the early one and needs only a few runs
    assert results[1].runs <= 4 and sum(result.runs for result in results) == len(made.runs)


def test_a_part_that_holds_takes_one_run_after_the_first():
    made = Made({"early": {1.0: 300.0}, "late": {1.2: 300.0}})
    results = strike.perform(made)
    assert [result.runs for result in results] == [1, 1]
    assert all(result.charge_fc == qcrit.LIMIT_FC and result.moment is None for result in results)
    assert all("holds at the" in strike.progress(result) for result in results)


# the study guide's tables

def test_strike_table_of_one_word():
    from exlatch.study import table
    figures = table.read_log(CASES / "kit_word.txt", "word_over_bit", table.PREFIXED)
    lines = table.strike_table(figures, "addressed")
    print("\n".join(lines))
    assert lines[3].split() == ["gate", "net1", "200", "200", "8.093", "+20"]
    assert lines[4].split() == ["w", "200", "200"]
    with pytest.raises(table.TableError, match="no strike figure of the half word"):
        table.strike_table(figures, "half")


def test_strike_page_needs_every_log(tmp_path):
    from exlatch.study import table
    with pytest.raises(table.TableError, match="no bench log"):
        table.strike_page(tmp_path, CASES / "kit_word.txt")
    # a log that stops before its ratios is refused
    cut = tmp_path / "cut.log"
    cut.write_text("\n".join((CASES / "kit_word.txt").read_text().splitlines()[:-2]) + "\n")
    with pytest.raises(table.TableError, match="prints no word_over_bit"):
        table.read_log(cut, "word_over_bit", table.PREFIXED)


def test_every_deck_runs_one_thread():
    """Two device threads a run made eight runs at once take 10 to 20 s each in place of 0.7 s."""
    from exlatch.characterise.corners import Corner
    corner = Simulator.from_corner(Corner("typ_1p20V_25C", "tt", 1.2, 25))
    signoff = Simulator.from_signoff({"SIGNOFF_HEADER": "header.spice", "SIGNOFF_VDD": "1.2"})
    assert "set num_threads=1" in corner.control and "set num_threads=1" in signoff.control
    found = strike.Slice("exlatch_array_d2", strike.kind_of("exlatch_array_d2"), CASES / "word_cells.spice", [],
                         {"gate_m": "gate_m"}, {}, 0, {}, {}, 1.2)
    text = strike.deck_text(found, signoff, "unaddressed", strike.Hit("gate_m", 1e-9, True, 10.0), ["v(q0)"])
    control = text[text.index(".control"):]
    assert "set num_threads=1" in control.splitlines()
    bit = Path(__file__).parent / "cases" / "study" / "resistor_node.spice"
    target = qcrit.Target("resistor_node", bit, "D", "GATE", None, "Q", False, ("Q",), values=(1,))
    kit = qcrit.deck_text(signoff, target, bit, 1, "Q", True, 10.0, "", ["v(Q)"])
    assert "set num_threads=1" in kit[kit.index(".control"):].splitlines()


def test_whole_array_deck_writes_the_neighbour_and_sets_the_struck_word(tmp_path):
    from exlatch.characterise.corners import Corner, kit_root
    from exlatch.characterise.ngspice import subckt_ports
    netlist = CASES / "array_bits.spice"
    trial = strike_array.Trial(netlist, "exlatch_array_d2", Corner("typ_1p20V_25C", "tt", 1.2, 25), 5, 2.845e-9,
                               True, 13.0, tmp_path)
    text = strike_array.deck(trial, subckt_ports(netlist, "exlatch_array_d2"), kit_root())
    lines = text.splitlines()
    # word 4 is written, so WA = 4, and D is the complement of the struck word's alternate bits
    assert "v_wa_0 wa_0 0 0" in lines and "v_wa_1 wa_1 0 0" in lines and "v_wa_2 wa_2 0 1.2" in lines
    assert "v_d_0 d_0 0 1.2" in lines and "v_d_1 d_1 0 0" in lines
    assert ".ic v(xarray.xword5_bit1_x)=1.2" in lines and ".ic v(xarray.xword5_bit0_x)=0" in lines
    assert ".ic v(xarray.xword4_bit1_x)=0" in lines
    strike_line = next(line for line in lines if line.startswith("istrike"))
    assert strike_line.startswith("istrike struck 0 pwl(0 0 2.845000e-09 ")
    assert "v(xarray.stored_n5_0) v(xarray.stored_n5_1)" in text


def test_whole_array_deck_needs_the_struck_word(tmp_path):
    from exlatch.characterise.corners import Corner, kit_root
    from exlatch.characterise.ngspice import subckt_ports
    netlist = CASES / "array_bits.spice"
    trial = strike_array.Trial(netlist, "exlatch_array_d2", Corner("typ_1p20V_25C", "tt", 1.2, 25), 3, 2.845e-9,
                               True, 13.0, tmp_path)
    with pytest.raises(strike_array.ArrayCheckError, match="no bits of word 3"):
        strike_array.deck(trial, subckt_ports(netlist, "exlatch_array_d2"), kit_root())


@pytest.mark.parametrize("q0, q1, kept", [(1.2, 0.0, True), (0.0, 0.0, False), (1.2, 1.2, False)])
def test_whole_array_word_kept_or_lost(tmp_path, q0, q1, kept):
    # stored_n holds the complement: bit 0 holds 0, so its stored_n is high
    path = tmp_path / "array.txt"
    path.write_text(f"time v(xarray.stored_n5_0) v(xarray.stored_n5_1)\n0 1.2 0\n4.5e-9 {q0} {q1}\n")
    wave = measure.read_wrdata(path, "made-up")
    assert strike_array.kept(wave, 5, 2, 1.2) == kept
