"""Cell guide timing tables."""

import re
from pathlib import Path

import pytest

from exlatch.characterise import datasheet
from exlatch.liberty_tables import Liberty, LibertyError

CASE = Path(__file__).parent / "cases" / "verilog" / "typical.lib"


@pytest.fixture
def library(tmp_path):
    # the Verilog test library, given a leakage figure per cell
    text = re.sub(r"(\n    area : [\d.]+;)", r"\1\n    cell_leakage_power : 100;", CASE.read_text())
    path = tmp_path / "typical.lib"
    path.write_text(text)
    return Liberty(path)


@pytest.mark.parametrize("cell, setup, hold", [
    ("exl_gglatch_d2_1", 84.5, -51.3),
    ("exl_gglatch_d4_1", 93.4, -38.9),
])
def test_larger_constraint_of_rise_and_fall(library, cell, setup, hold):
    # d2 has the larger setup on its fall table, d4 on its rise table; the holds the other way round
    figures = datasheet.latch_figures(library, cell, datasheet.BIT_PINS)
    print(f"{cell}: setup {figures[4]:.1f} ps, hold {figures[5]:.1f} ps")
    assert figures[4] == pytest.approx(setup)
    assert figures[5] == pytest.approx(hold)
    assert figures[-2] == 100


def test_missing_library_fails(tmp_path, capsys):
    status = datasheet.main(["--lib", str(tmp_path), "--out", str(tmp_path / "timing.rst")])
    message = capsys.readouterr().err
    print(f"exit {status}: {message.strip()}")
    assert status == 1 and "no such Liberty file" in message
    assert not (tmp_path / "timing.rst").exists()


def test_missing_pin_is_named(library):
    with pytest.raises(LibertyError, match="pin W_N"):
        library.attribute("exl_celem2_1", "capacitance", "W_N")


def test_word_driver_skew_takes_the_opposite_edges():
    # W rises in 100 ps and falls in 90 ps, W_N falls in 103 ps and rises in 85 ps
    figures = datasheet.word_driver_figures(Liberty(Path(__file__).parent / "cases/drivers/wldrv.lib"), "exl_wldrv_1")
    print(f"W {figures[0]:.0f}/{figures[1]:.0f} ps, W_N {figures[2]:.0f}/{figures[3]:.0f} ps, "
          f"skew {figures[4]:+.1f}/{figures[5]:+.1f} ps")
    assert figures[:6] == pytest.approx([100, 90, 85, 103, 3, -5])
    assert figures[6:] == pytest.approx([13, 300, 18.144])


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_kit_cells_beside_the_drivers_are_read(corner):
    kit = Liberty(datasheet.kit_liberty(corner))
    gate = datasheet.clock_gate_figures(kit, datasheet.KIT_CLOCK_GATE, datasheet.KIT_GATE_PINS)
    buffer = datasheet.word_driver_figures(kit, datasheet.KIT_BUFFER)
    three_state = datasheet.read_driver_figures(kit, datasheet.KIT_THREE_STATE, datasheet.KIT_DRIVER_PINS)
    print(f"{corner}: lgcp_1 {gate[:4]}, buf_2 {buffer[:2]}, einvn_2 {three_state[:6]}")
    assert all(value > 0 for value in gate[:3] + buffer[:2] + three_state[:6])
    assert buffer[2:6] == [None] * 4 and three_state[11] is None


def test_read_driver_row_at_the_bit_line():
    views = Path(__file__).resolve().parent.parent / "views/lib"
    corners = ("typ_1p20V_25C", "slow_1p08V_125C")
    libraries = {corner: views / f"exlatch_{corner}.lib" for corner in corners}

    # interpolate by hand between the typical table's A to Z rising entries at 0.0966 ns
    low, high = 179.375, 239.089
    expected = low + (0.055 - 0.0441) / (0.0648 - 0.0441) * (high - low)

    # compare the figure and the row of the page, typical corner first
    typical = Liberty(libraries[corners[0]])
    figures = datasheet.read_driver_figures(typical, datasheet.READ_DRIVER, datasheet.DRIVER_PINS)
    text = datasheet.page(libraries, {corner: datasheet.kit_liberty(corner) for corner in corners})
    rows = [line for line in text.splitlines() if line.startswith("A to Z, Z rising, 0.055 pF (ps)")]
    print(f"by hand {expected:.2f} ps, figure {figures[2]:.2f} ps, rows {rows}")
    assert figures[2] == pytest.approx(expected, abs=0.01)
    assert len(rows) == len(corners) and rows[0].split()[-2] == f"{expected:.0f}"
