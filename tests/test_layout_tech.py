"""Technology file loading."""

import pytest

from exlatch.layout.tech import DEFAULT_TECH, TechError, load_tech


def test_project_tech_loads():
    tech = load_tech()
    print(f"loaded {DEFAULT_TECH}: gate pitch {tech.unit_cell_width} nm")
    assert isinstance(tech.power_layer, list)
    assert tech.unit_cell_height == 3780


def test_each_load_is_a_fresh_module():
    first = load_tech()
    first.grid_ys.append(12345)
    second = load_tech()
    assert 12345 not in second.grid_ys


def test_missing_file_is_refused(tmp_path):
    path = tmp_path / "missing_lclayout.py"
    with pytest.raises(TechError) as caught:
        load_tech(path)
    print(caught.value)
    assert str(path) in str(caught.value)


def test_garbled_file_is_refused(tmp_path):
    path = tmp_path / "garbled.py"
    path.write_text(DEFAULT_TECH.read_text()[:1500] + "\nmin_spacing = {(\n")
    with pytest.raises(TechError) as caught:
        load_tech(path)
    print(caught.value)
    assert str(path) in str(caught.value)


def test_file_that_fails_to_run_is_refused(tmp_path):
    path = tmp_path / "broken.py"
    path.write_text("from lclayout.layout.layers import *\nunit_cell_width = undefined_name\n")
    with pytest.raises(TechError) as caught:
        load_tech(path)
    print(caught.value)
    assert str(path) in str(caught.value) and "NameError" in str(caught.value)


def test_missing_key_is_named(tmp_path):
    path = tmp_path / "short.py"
    path.write_text(DEFAULT_TECH.read_text().replace("\ngrid_ys = [", "\nother_ys = ["))
    with pytest.raises(TechError, match="grid_ys"):
        load_tech(path)


def test_bare_power_layer_is_refused(tmp_path):
    path = tmp_path / "bare.py"
    path.write_text(DEFAULT_TECH.read_text().replace("power_layer = [l_metal1]",
                                                     "power_layer = l_metal1"))
    with pytest.raises(TechError, match="power_layer"):
        load_tech(path)


def test_missing_implant_enclosure_is_refused(tmp_path):
    path = tmp_path / "noplus.py"
    path.write_text(DEFAULT_TECH.read_text().replace("    (l_pplus, l_pdiff_contact): 70,\n", ""))
    with pytest.raises(TechError, match="pplus"):
        load_tech(path)


def test_other_kit_is_refused(tmp_path):
    path = tmp_path / "nokit_lclayout.py"
    path.write_text(DEFAULT_TECH.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    with pytest.raises(TechError) as caught:
        load_tech(path)
    print(caught.value)
    assert "nokit" in str(caught.value) and str(path) in str(caught.value)
