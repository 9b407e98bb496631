"""Layout path rule."""

import pytest

import exlatch.layout.__main__ as command
from exlatch.layout import iterations_of
from exlatch.layout.paths import DRAW, LCLAYOUT, choose
from test_layout_lclayout import read_case


@pytest.mark.parametrize("drawn, laid_out, path", [(3.84, 3.36, LCLAYOUT), (3.36, 3.84, DRAW),
                                                   (4.32, 4.32, LCLAYOUT)])
def test_narrower_layout_is_kept_in_both_orders(drawn, laid_out, path):
    choice = choose(drawn, laid_out, None, [])
    print(f"drawn {drawn} um, lclayout {laid_out} um: {choice}")
    assert choice.path == path
    assert f"{laid_out:.2f} um" in choice.reason and f"{drawn:.2f} um" in choice.reason


def test_one_nanometre_wider_falls_back():
    assert choose(3.840, 3.841, None, []).path == DRAW


def test_refused_pin_falls_back():
    choice = choose(3.84, 3.36, None, ["A", "OE"])
    print(choice)
    assert choice.path == DRAW and "pin A, OE" in choice.reason


def test_failure_falls_back_with_its_reason():
    choice = choose(3.84, None, "routing 1 did not finish in 60 iterations", [])
    print(choice)
    assert choice.path == DRAW and "did not finish in 60 iterations" in choice.reason


def test_missing_width_falls_back():
    assert choose(3.84, None, None, []).path == DRAW


def test_counts_by_cell():
    assert iterations_of("exl_rdrv_1") == 60
    assert iterations_of("exl_gglatch_d6_1") == iterations_of("exl_gglatch_d2_1")


def test_cell_that_does_not_route_in_its_count_is_drawn(tmp_path):
    cell = read_case("clocked_inverter")
    result = command.by_rule(cell, tmp_path / "gds", tmp_path / "work", None, 1)
    line = command.describe_result(result)
    print(line)
    assert result.path == DRAW and (tmp_path / "gds" / "clocked_inverter.gds").is_file()
    assert "did not finish in 1 iterations" in line and "by draw" in line
