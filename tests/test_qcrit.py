"""Critical-charge bench tests."""

import shutil
from pathlib import Path

import pytest

from exlatch.characterise.corners import Corner
from exlatch.characterise.measure import MeasureError
from exlatch.study import guard, qcrit

CASES = Path(__file__).parent / "cases" / "study"
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25)

# the resistor node of the test case: 10 fF from 1.2 V down to the 0.60 V switch level
HAND_FC = 10e-15 * (1.2 - 0.60) / 1e-15


def resistor_node():
    return qcrit.Target("resistor_node", CASES / "resistor_node.spice", "D", "GATE", None, "Q", False, ("Q",),
                        values=(1,))


def counted(answer):
    calls = []

    def flips(charge):
        calls.append(charge)
        return charge >= answer

    return flips, calls


@pytest.mark.parametrize("answer", [12.3, 0.2, 150.0, 199.0])
def test_search_finds_the_least_charge(answer):
    flips, calls = counted(answer)
    found = qcrit.least_charge(flips)
    print(f"answer {answer} fC: found {found:.4f} fC in {len(calls)} runs")
    assert answer <= found <= answer * qcrit.RESOLUTION


def test_search_just_outside_the_limit():
    flips, calls = counted(201.0)
    found = qcrit.least_charge(flips)
    print(f"answer 201 fC: printed {found} fC after {len(calls)} run")
    assert found == qcrit.LIMIT_FC and calls == [qcrit.LIMIT_FC]


def test_search_refuses_a_flip_near_zero():
    flips, _ = counted(0.0)
    with pytest.raises(qcrit.QcritError, match="below the"):
        qcrit.least_charge(flips)


@pytest.mark.parametrize("order", [("x_0_fc", "q_n_1_fc"), ("q_n_1_fc", "x_0_fc")])
def test_weakest_in_either_order(order):
    figures = {"x_0_fc": 12.7, "q_n_1_fc": 53.0, "kit_qint_1_fc": 8.8, "kit_qint_0_fc": 12.4}
    assert qcrit.weakest(figures, order) == 12.7
    kit = ("kit_qint_1_fc", "kit_qint_0_fc") if order[0] == "x_0_fc" else ("kit_qint_0_fc", "kit_qint_1_fc")
    assert qcrit.weakest(figures, kit) == 8.8
    with pytest.raises(qcrit.QcritError):
        qcrit.weakest(figures, [])


def test_pulse_carries_its_charge():
    points = qcrit.pulse_points(10.0, 5e-12, 50e-12)
    area = sum(0.5 * (points[i][1] + points[i - 1][1]) * (points[i][0] - points[i - 1][0]) for i in range(1, len(points)))
    peak = max(current for _, current in points)
    # a double exponential of 10 fC with 5 ps and 50 ps peaks near 10 fC / 50 ps x 0.77
    print(f"area {area / 1e-15:.6f} fC, peak {peak * 1e6:.1f} uA")
    # the step back to zero after the last point adds about 5 ppm
    assert area / 1e-15 == pytest.approx(10.0, abs=1e-4)
    assert peak * 1e6 == pytest.approx(10e-15 / 45e-12 * 0.697 * 1e6, rel=0.05)

    # a time point repeated once the strike time is added made ngspice warn, and moved a search by 0.5%
    for rise, fall in qcrit.PULSES.values():
        points = qcrit.pulse_points(10.0, rise, fall)
        times = [time for time, _ in points]
        print(f"{fall * 1e12:.0f} ps pulse: {len(times)} points")
        assert all(later > earlier for earlier, later in zip(times, times[1:]))
        assert times[0] == qcrit.STRIKE
        assert points[-1] == (pytest.approx(qcrit.STRIKE + 10 * fall + 1e-12, abs=1e-15), 0.0)


@pytest.mark.parametrize("answer, refused", [(0.06, False), (0.04, True)])
def test_search_just_either_side_of_the_floor(answer, refused):
    # the bracket halves from 7.5 fC down to 0.0586 fC, then to 0.0293 fC, which is past the 0.05 fC floor
    flips, calls = counted(answer)
    if refused:
        with pytest.raises(qcrit.QcritError, match="below the 0.05 fC floor") as error:
            qcrit.least_charge(flips)
        print(error.value)
        return
    found = qcrit.least_charge(flips)
    print(f"answer {answer} fC: found {found:.4f} fC in {len(calls)} runs")
    assert answer <= found <= answer * qcrit.RESOLUTION


def test_resistor_node_against_hand_calculation(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    target = resistor_node()
    simulator = guard.Simulator.from_corner(TYPICAL)
    strike = qcrit.strikes(target, simulator, tmp_path)[0]
    name, found, runs = qcrit.search(strike)
    print(f"{name}: {found:.3f} fC in {runs} runs; by hand {HAND_FC:.3f} fC")
    assert abs(found - HAND_FC) <= 0.10 * HAND_FC


def test_wrong_initial_state_fails(tmp_path):
    # the resistor pulls the node up, so it cannot hold 0 even with no strike
    target = qcrit.Target("resistor_node", CASES / "resistor_node.spice", "D", "GATE", None, "Q", False, ("Q",),
                          values=(0,))
    with pytest.raises(qcrit.QcritError, match="does not hold 0 with no strike"):
        qcrit.strikes(target, guard.Simulator.from_corner(TYPICAL), tmp_path)


@pytest.mark.parametrize("text", [None, "", " time v(q)\n 0 1.2\n not numbers\n"])
def test_missing_or_garbled_output_fails(tmp_path, monkeypatch, text):
    def fake_run(deck, folder, name):
        folder.mkdir(parents=True, exist_ok=True)
        if text is not None:
            (folder / "strike.txt").write_text(text)
        return folder

    monkeypatch.setattr(qcrit, "run_deck", fake_run)
    strike = qcrit.Strike(resistor_node(), guard.Simulator([], [], 1.2), CASES / "resistor_node.spice", 1, "Q",
                          True, "", tmp_path)
    with pytest.raises(MeasureError) as raised:
        strike.flips(5.0, "trial000")
    print(raised.value)
    assert "trial000" in str(raised.value)


def test_table_names_each_row():
    from exlatch.study import table
    assert table.row_label("x_1_fc") == ("X", "1", "50 ps")
    assert table.row_label("q_n_0_long_fc") == ("Y", "0", "150 ps")
    assert table.row_label("kit_qint_b_1_fc") == ("sg13g2_dlhq_1 qint_b", "1", "50 ps")
    with pytest.raises(table.TableError):
        table.row_label("x_2_fc")


def test_table_needs_every_log(tmp_path):
    from exlatch.study import table
    with pytest.raises(table.TableError, match="no bench log"):
        table.page(tmp_path)
    log = tmp_path / "command.log"
    log.write_text("x_0_fc = 12\n")
    with pytest.raises(table.TableError, match="prints no weakest_ratio"):
        table.read_log(log)
