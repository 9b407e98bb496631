"""Array area bench tests."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from exlatch.array import area, register_file
from exlatch.array.sampler import LibraryCell

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/array"
SMALL = CASES / "area_small.def"
KIT = CASES / "area_kit.def"
GREATER = CASES / "area_greater.def"
SMALLER = CASES / "area_smaller.def"
SMALL_NETLIST = CASES / "area_small.spice"
HEIGHT_UM = 3.78
OWN_CELLS = ("exl_gglatch_d2_1", "exl_gglatch_d4_1", "exl_tap_1", "exl_wcgate_1", "exl_wldrv_1",
             "exl_rdrv_1", "exl_fill_1", "exl_fill_2", "exl_fill_4")

# the small case: rows of 10 and 25 sites of 0.48 um
SMALL_CORE_UM2 = (10 * 0.48 + 25 * 0.48) * 3.78  # (4.8 + 12.0) * 3.78 = 63.504
# the ratio cases: three rows of 40, 41 and 39 sites
KIT_CORE_UM2 = 3 * 40 * 0.48 * 3.78  # 3 * 19.2 * 3.78 = 217.728
GREATER_CORE_UM2 = 3 * 41 * 0.48 * 3.78  # 223.1712
SMALLER_CORE_UM2 = 3 * 39 * 0.48 * 3.78  # 212.2848


def variant(tmp_path: Path, source: Path, old: str, new: str) -> Path:
    """A copy of a case with exactly one piece of text changed."""
    text = source.read_text()
    assert text.count(old) == 1, f"{old!r} is not once in {source.name}"
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


def test_small_case_against_hand_figures():
    plan = area.read_floorplan(SMALL, HEIGHT_UM)
    core = area.core_area_um2(SMALL, HEIGHT_UM)
    print(f"{SMALL.name}: {len(plan.rows)} rows, {plan.sites} sites, core {core:.4f} um2")
    assert plan.units == 2000
    assert [row.sites for row in plan.rows] == [10, 25]
    assert plan.components == 3
    assert core == pytest.approx(63.504, rel=1e-9)
    assert core == pytest.approx(SMALL_CORE_UM2, rel=1e-9)

    # 63.504 / 64 and 63.504 / 4
    assert area.per_bit(core) == pytest.approx(0.99225, rel=1e-9)
    assert area.per_bit(core, 4) == pytest.approx(15.876, rel=1e-9)


def test_one_bit_is_measured_and_none_fails():
    assert area.per_bit(63.504, 1) == pytest.approx(63.504)
    for bits in (0, -64):
        with pytest.raises(area.AreaError, match="at least 1 bit") as error:
            area.per_bit(63.504, bits)
        print(error.value)


def test_greater_and_smaller_arrays_against_the_kit_array_in_both_orders():
    values = area.figures({"d2": GREATER, "d4": SMALLER}, KIT, HEIGHT_UM)
    print(values)
    assert values["core_d2_um2"] == pytest.approx(GREATER_CORE_UM2, rel=1e-9)
    assert values["core_d4_um2"] == pytest.approx(SMALLER_CORE_UM2, rel=1e-9)
    assert values["core_kit_um2"] == pytest.approx(217.728, rel=1e-9)
    assert values["per_bit_kit_um2"] == pytest.approx(217.728 / 64, rel=1e-9)
    assert values["ratio_d2"] == pytest.approx(41 / 40, rel=1e-9)
    assert values["ratio_d4"] == pytest.approx(39 / 40, rel=1e-9)
    assert values["ratio_d2"] > 1 > values["ratio_d4"]

    # swap each array with the kit array
    swapped = area.figures({"d2": KIT}, GREATER, HEIGHT_UM)
    print(swapped)
    assert swapped["ratio_d2"] == pytest.approx(40 / 41, rel=1e-9)
    assert swapped["ratio_d2"] == pytest.approx(1 / values["ratio_d2"], rel=1e-9)
    swapped = area.figures({"d4": KIT}, SMALLER, HEIGHT_UM)
    assert swapped["ratio_d4"] == pytest.approx(40 / 39, rel=1e-9)
    assert swapped["ratio_d4"] > 1


def test_components_on_the_first_and_last_sites_of_unequal_rows_pass():
    # the wide row's last component lies past the narrow row's end, so each row must be tried at its own y
    text = SMALL.read_text()
    for place in ("( 9600 15120 )", "( 18240 15120 )", "( 32640 22680 )"):
        assert place in text, place
    plan = area.read_floorplan(SMALL, HEIGHT_UM)
    print([(row.name, row.x, row.right) for row in plan.rows])
    assert [(row.x, row.right) for row in plan.rows] == [(9600, 19200), (9600, 33600)]


@pytest.mark.parametrize("old, new, message", [
    ("( 9600 15120 )", "( 9599 15120 )", "component first at .* lies off the rows"),
    ("( 18240 15120 )", "( 19200 15120 )", "component last at .* lies off the rows"),
    ("( 32640 22680 )", "( 32640 15120 )", "component wide at .* lies off the rows"),
    ("( 32640 22680 )", "( 32640 22681 )", "component wide at .* lies off the rows"),
    ("ROW_1 CoreSite 9600 22680", "ROW_1 CoreSite 9600 22679", "rows ROW_0 and ROW_1 overlap"),
    ("DO 25 BY 1", "DO 2S BY 1", "cannot read the row 'ROW ROW_1"),
    ("STEP 960 0 ;\nROW ROW_1", "STEP 960 ;\nROW ROW_1", "cannot read the row 'ROW ROW_0"),
    ("DO 25 BY 1", "DO 25 BY 2", "ROW_1 is not one horizontal row"),
    ("ROW_1 CoreSite", "ROW_1 sg13g2_ioSite", "ROW_1 is of site sg13g2_ioSite, not CoreSite"),
    ("ROW ROW_0 CoreSite 9600 15120 N DO 10 BY 1 STEP 960 0 ;\n"
     "ROW ROW_1 CoreSite 9600 22680 FS DO 25 BY 1 STEP 960 0 ;\n", "", "no ROW"),
    ("UNITS DISTANCE MICRONS 2000 ;\n", "", "no UNITS DISTANCE MICRONS"),
    ("UNITS DISTANCE MICRONS 2000", "UNITS DISTANCE MICRONS 2e3", "'2e3' is not a number"),
    ("COMPONENTS 3 ;", "COMPONENTS 4 ;", "COMPONENTS 4 is followed by 3 components"),
    ("+ PLACED ( 18240 15120 ) N", "+ UNPLACED", "component last is not placed"),
    ("END COMPONENTS\n", "", "the COMPONENTS section has no END COMPONENTS"),
    ("END DESIGN\n", "", "no END DESIGN"),
])
def test_a_garbled_case_fails(tmp_path, old, new, message):
    path = variant(tmp_path, SMALL, old, new)
    with pytest.raises(area.AreaError, match=message) as error:
        area.core_area_um2(path, HEIGHT_UM)
    print(error.value)
    assert str(path) in str(error.value)


def test_a_case_without_components_fails(tmp_path):
    text = SMALL.read_text()
    start = text.index("COMPONENTS 3 ;")
    end = text.index("END COMPONENTS\n") + len("END COMPONENTS\n")
    path = tmp_path / SMALL.name
    path.write_text(text[:start] + text[end:])
    with pytest.raises(area.AreaError, match="no COMPONENTS section") as error:
        area.core_area_um2(path, HEIGHT_UM)
    print(error.value)


def test_a_truncated_case_fails(tmp_path):
    text = SMALL.read_text()
    path = tmp_path / SMALL.name
    path.write_text(text[: text.index("    - wide")])
    with pytest.raises(area.AreaError, match="no END DESIGN") as error:
        area.core_area_um2(path, HEIGHT_UM)
    print(error.value)


def test_a_missing_case_fails(tmp_path):
    with pytest.raises(area.AreaError, match="no DEF") as error:
        area.figures({"d2": GREATER}, tmp_path / "absent.def", HEIGHT_UM)
    print(error.value)


def test_site_is_read_from_the_kit_and_a_missing_one_fails(tmp_path):
    site = area.read_site(area.default_site_lef())
    print(f"{site.name} {site.width_um} by {site.height_um} um")
    assert (site.width_um, site.height_um) == (0.48, 3.78)

    lef = tmp_path / "sites.lef"
    lef.write_text("SITE CoreSiteX\n  CLASS CORE ;\n  SIZE 0.48 BY 3.78 ;\nEND CoreSiteX\n")
    for path, message in ((tmp_path / "absent.lef", "no site LEF"), (lef, "no SITE CoreSite$")):
        with pytest.raises(area.AreaError, match=message) as error:
            area.read_site(path)
        print(error.value)
    lef.write_text("SITE CoreSite\n  CLASS CORE ;\n  SIZE 0.48 BY three ;\nEND CoreSite\n")
    with pytest.raises(area.AreaError, match="no readable SIZE"):
        area.read_site(lef)


def test_routed_array_core_equals_the_plan_rows():
    definition = ROOT / "build/block/exlatch_array_d2/exlatch_array_d2.def"
    assert definition.is_file(), f"{definition} is missing; make block builds it"

    # add up each row's cell widths from their LEFs, row heads included
    cells = [LibraryCell(name, ROOT / "views/lef" / f"{name}.lef", ROOT / "build/gds" / f"{name}.gds",
                         ROOT / "views/spice" / f"{name}.spice") for name in OWN_CELLS]
    block = register_file.register_file(cells + register_file.kit_cells(), depth=2)
    row_widths_um = [sum(instance.macro.width_nm for instance in row) / 1000 for row in block.rows]
    plan_um2 = sum(width * 3.78 for width in row_widths_um)

    measured = area.core_area_um2(definition, HEIGHT_UM)
    print(f"plan rows {row_widths_um} um, plan {plan_um2:.3f} um2, DEF core {measured:.3f} um2")
    assert len(row_widths_um) == 8
    assert measured == pytest.approx(plan_um2, rel=0.005)


def run_bench(blocks: Path, *options: str) -> subprocess.CompletedProcess:
    command = [sys.executable, "-m", "exlatch.array.area", "--blocks", str(blocks),
               "--d2", "greater", "--d4", "smaller", "--kit", "kit", *options]
    environment = {**os.environ, "PYTHONPATH": str(ROOT)}
    environment.pop("SIGNOFF_NETLIST", None)
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def printed_figures(output: str) -> dict[str, float]:
    pairs = [line.split(" = ") for line in output.splitlines() if " = " in line]
    return {name: float(value) for name, value in pairs}


def test_command_prints_each_figure_and_fails_on_a_broken_case(tmp_path):
    # lay out the cases as routed blocks
    blocks = tmp_path / "blocks"
    for name, source in (("greater", GREATER), ("smaller", SMALLER), ("kit", KIT)):
        (blocks / name).mkdir(parents=True)
        shutil.copy(source, blocks / name / f"{name}.def")

    result = run_bench(blocks)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    values = printed_figures(result.stdout)
    assert list(values) == ["ratio_d2", "ratio_d4", "per_bit_d2_um2", "per_bit_d4_um2", "per_bit_kit_um2",
                            "core_d2_um2", "core_d4_um2", "core_kit_um2"]
    assert values["ratio_d2"] == pytest.approx(1.025, abs=1e-4)
    assert values["ratio_d4"] == pytest.approx(0.975, abs=1e-4)
    assert values["per_bit_d2_um2"] == pytest.approx(223.1712 / 64, abs=1e-3)
    assert values["per_bit_kit_um2"] == pytest.approx(3.402, abs=1e-3)
    assert values["core_d4_um2"] == pytest.approx(212.285, abs=1e-3)
    assert values["core_kit_um2"] == pytest.approx(217.728, abs=1e-3)

    # take 16 bits an array, which leaves the ratios alone
    values = printed_figures(run_bench(blocks, "--bits", "16").stdout)
    assert values["per_bit_kit_um2"] == pytest.approx(217.728 / 16, abs=1e-3)
    assert values["ratio_d2"] == pytest.approx(1.025, abs=1e-4)

    # truncate the kit array, remove it, then take away the site and the bits
    broken = blocks / "kit/kit.def"
    broken.write_text(KIT.read_text()[:400])
    failures = [run_bench(blocks)]
    broken.unlink()
    failures.append(run_bench(blocks))
    shutil.copy(KIT, broken)
    failures.append(run_bench(blocks, "--site-lef", str(tmp_path / "absent.lef")))
    failures.append(run_bench(blocks, "--bits", "0"))
    for result, fault in zip(failures, ("no END DESIGN", "no DEF", "no site LEF", "at least 1 bit")):
        print(result.stderr.strip())
        assert result.returncode != 0
        assert " = " not in result.stdout
        assert len(result.stderr.strip().splitlines()) == 1
        assert fault in result.stderr
    assert str(broken) in failures[0].stderr and str(broken) in failures[1].stderr


def test_pins_must_be_the_ports_of_the_extracted_circuit(tmp_path):
    plan = area.read_floorplan(SMALL, HEIGHT_UM)
    netlist = variant(tmp_path, SMALL_NETLIST, ".subckt area_small A VDD VSS", ".subckt area_small A")
    assert area.require_extracted(plan, "area_small", netlist) == 2
    print(f"{SMALL.name}: pins {sorted(plan.pins)}, 2 transistors in {netlist.name}")

    # each fault on its own copy of the netlist or the DEF
    (tmp_path / "port").mkdir()
    (tmp_path / "empty").mkdir()
    faults = [
        (variant(tmp_path / "port", SMALL_NETLIST, ".subckt area_small A VDD VSS", ".subckt area_small B"),
         "area_small", "pins differ"),
        (netlist, "area_large", "no subcircuit area_large"),
        (tmp_path / "absent.spice", "area_small", "no extracted netlist"),
    ]
    text = netlist.read_text()
    empty = tmp_path / "empty" / netlist.name
    empty.write_text("".join(line + "\n" for line in text.splitlines() if not line.startswith("X")))
    faults.append((empty, "area_small", "has no transistor"))
    for path, name, message in faults:
        with pytest.raises(area.AreaError, match=message) as error:
            area.require_extracted(plan, name, path)
        print(error.value)


def test_a_case_without_pins_fails(tmp_path):
    text = SMALL.read_text()
    start, end = text.index("PINS 1 ;"), text.index("END PINS") + len("END PINS\n")
    path = tmp_path / SMALL.name
    path.write_text(text[:start] + text[end:])
    with pytest.raises(area.AreaError, match="no PINS section") as error:
        area.read_floorplan(path, HEIGHT_UM)
    print(error.value)


def test_command_ties_each_case_to_its_extracted_circuit(tmp_path):
    blocks = tmp_path / "blocks"
    for name, source in (("greater", GREATER), ("smaller", SMALLER), ("kit", KIT)):
        (blocks / name).mkdir(parents=True)
        shutil.copy(source, blocks / name / f"{name}.def")
    body = SMALL_NETLIST.read_text().replace("area_small A VDD VSS", "NAME A").replace("area_small", "NAME")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(body.replace("NAME", name) for name in ("greater", "smaller", "kit")))

    result = run_bench(blocks, "--netlist", str(netlist))
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert result.stdout.count("those of the extracted subcircuit with 2 transistors") == 3

    # the kit array's circuit is not in the netlist
    netlist.write_text("".join(body.replace("NAME", name) for name in ("greater", "smaller")))
    result = run_bench(blocks, "--netlist", str(netlist))
    print(result.stderr.strip())
    assert result.returncode != 0 and "no subcircuit kit" in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_rows_that_touch_are_apart_and_one_unit_over_is_not(order):
    # rows of 10 sites of 480 units, 3780 units high
    def rows(*places):
        found = [area.Row(f"row{index}", x, y, 10, 480) for index, (x, y) in enumerate(places)]
        return [found[index] for index in order]

    area.require_apart(rows((0, 0), (4800, 0)), 3780, Path("end to start"))
    area.require_apart(rows((0, 0), (0, 3780)), 3780, Path("one above the other"))
    area.require_apart(rows((0, 0), (4800, 3780)), 3780, Path("corner to corner"))
    for places in (((0, 0), (4799, 0)), ((0, 0), (0, 3779)), ((0, 0), (4799, 3779))):
        with pytest.raises(area.AreaError, match="overlap") as error:
            area.require_apart(rows(*places), 3780, Path("one unit over"))
        print(error.value)
