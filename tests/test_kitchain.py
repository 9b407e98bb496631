"""Kit chain cross-check tests."""

from pathlib import Path

import pytest

from exlatch.characterise.corners import Corner
from exlatch.characterise.ngspice import RunError
from exlatch.liberty_tables import Liberty, LibertyError
from exlatch.study import guard, kitchain

CASES = Path(__file__).parent / "cases" / "kitchain"
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25)

# made-up table whose corners do not lie on one plane
INDEX_1 = [1.0, 3.0]
INDEX_2 = [10.0, 20.0, 40.0]
VALUES = [[0.0, 10.0, 30.0], [20.0, 50.0, 10.0]]


def test_bilinear_by_hand():
    # a quarter of the way along both axes: 15 on the first row, 40 on the second, 21.25 between
    found = kitchain.bilinear(INDEX_1, INDEX_2, VALUES, (1.5, 25.0), "hand table")
    print(f"inside the index: {found}")
    assert found == pytest.approx(21.25)
    assert kitchain.bilinear(INDEX_1, INDEX_2, VALUES, (3.0, 40.0), "hand table") == pytest.approx(10.0)

    # past the ends: 10 - 0.25 * 40 = 0 along index_1; 31 and 8 at 41 along index_2, 19.5 between
    print("outside the index on each axis")
    assert kitchain.bilinear(INDEX_1, INDEX_2, VALUES, (0.5, 20.0), "hand table") == pytest.approx(0.0, abs=1e-12)
    assert kitchain.bilinear(INDEX_1, INDEX_2, VALUES, (2.0, 41.0), "hand table") == pytest.approx(19.5)
    with pytest.raises(LibertyError, match="below zero"):
        kitchain.bilinear(INDEX_1, INDEX_2, VALUES, (-0.1, 20.0), "hand table")


def test_stage_senses_alternate():
    liberty = Liberty(CASES / "alternate.lib")
    kitchain.check_units(liberty)

    # cell_rise reads 0.040 + (slew - 0.01) at this load and cell_fall 0.010 less
    expected = {
        True: (["cell_fall", "cell_rise", "cell_fall", "cell_rise"], [0.012, 0.020, 0.030, 0.020], 0.182),
        False: (["cell_rise", "cell_fall", "cell_rise", "cell_fall"], [0.012, 0.030, 0.020, 0.030], 0.192),
    }
    for rising, (tables, slews, total) in expected.items():
        stages = kitchain.liberty_stages(liberty, rising)
        print(f"output {'rise' if rising else 'fall'}: {[stage.delay_table for stage in stages]}, "
              f"sum {sum(stage.delay_ns for stage in stages):.4f} ns")
        assert [stage.delay_table for stage in stages] == tables
        assert [stage.slew_ns for stage in stages] == pytest.approx(slews)
        assert sum(stage.delay_ns for stage in stages) == pytest.approx(total)


def test_other_time_unit_fails(tmp_path):
    copy = tmp_path / "picoseconds.lib"
    copy.write_text((CASES / "alternate.lib").read_text().replace('"1ns"', '"1ps"'))
    print("library in ps")
    with pytest.raises(LibertyError, match="time_unit is 1ps"):
        kitchain.check_units(Liberty(copy))


def test_ten_percent_rule():
    # bench above and below a Liberty sum of 80 ps, limit 8 ps either way
    cases = [(87.9, True), (88.1, False), (72.1, True), (71.9, False)]
    for bench, agreeing in cases:
        comparison = kitchain.Comparison("rise", bench, 80.0)
        print(f"bench {bench} ps against 80 ps: ratio {comparison.ratio:.4f}, agrees {comparison.agrees}")
        assert comparison.agrees is agreeing


def test_missing_netlist_named(tmp_path, capsys):
    missing = tmp_path / "absent.spice"
    print(f"asking for {missing}")
    with pytest.raises(RunError, match="absent.spice"):
        kitchain.compare(missing, tmp_path / "runs")
    assert kitchain.main([str(missing)]) == 1
    said = capsys.readouterr().err.strip()
    print(f"command said: {said}")
    assert str(missing) in said

    other = tmp_path / "other.spice"
    other.write_text(".subckt sg13g2_buf_1 X A VDD VSS\n.ends sg13g2_buf_1\n")
    with pytest.raises(RunError, match=f"{other} has no .subckt sg13g2_inv_1"):
        kitchain.compare(other, tmp_path / "runs")


def test_chain_follows_its_input(tmp_path):
    netlist = CASES / "inverter.spice"
    text = kitchain.deck_text(guard.Simulator.from_corner(TYPICAL), netlist)
    print("stages wired A, VSS, Y, VDD as the made-up .subckt orders them")
    assert "xstage1 in VSS s1 VDD sg13g2_inv_1" in text
    assert "xload out VSS tail VDD sg13g2_inv_1" in text

    edges = kitchain.measure_chain(guard.Simulator.from_corner(TYPICAL), netlist, tmp_path)
    print(f"made-up chain: rise {edges.rise_ps:.2f} ps, fall {edges.fall_ps:.2f} ps")
    assert 20 < edges.rise_ps < 400
    assert 20 < edges.fall_ps < 400
