"""Verilog model tests."""

import shutil
import subprocess
from pathlib import Path

import pytest

from exlatch import netlists, verilog
from exlatch.liberty_tables import Liberty, LibertyError

CASE = Path(__file__).parent / "cases" / "verilog" / "typical.lib"
# cells with transistors have timing; the tap and fills get an empty module
CELLS = [cell for cell in netlists.library_cells() if cell.devices]
PLAIN = [cell for cell in netlists.library_cells() if not cell.devices]

# specify lines of the made-up Liberty, where the setup and hold pick rise or fall by cell
EXPECTED = {
    "exl_celem2_1": [
        "(A => Y) = (0.1421, 0.1145);",
        "(B => Y) = (0.1477, 0.1195);",
    ],
    "exl_gglatch_d2_1": [
        "(D => Q_N) = (0.1805, 0.1306);",
        "(posedge W => (Q_N : D)) = (0.2411, 0.1972);",
        "$setup(D, negedge W, 0.0845);",
        "$hold(negedge W, D, -0.0513);",
        "$width(posedge W, 0.1234);",
    ],
    "exl_gglatch_d4_1": [
        "(D => Q_N) = (0.2104, 0.1536);",
        "(posedge W => (Q_N : D)) = (0.2713, 0.2139);",
        "$setup(D, negedge W, 0.0934);",
        "$hold(negedge W, D, -0.0389);",
        "$width(posedge W, 0.1377);",
    ],
}


def specify_lines(text: str) -> list[str]:
    body = text.split("  specify\n", 1)[1].split("  endspecify", 1)[0]
    return [line.strip() for line in body.splitlines() if line.strip() and not line.lstrip().startswith(("//", "`"))]


def broken_case(tmp_path, old: str, new: str) -> Path:
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "broken.lib"
    path.write_text(text.replace(old, new))
    return path


def every_model(path) -> dict:
    liberty = Liberty(path)
    return {cell.name: verilog.model_text(cell, liberty) for cell in CELLS}


def test_specify_numbers_come_from_the_table_points():
    texts = every_model(CASE)
    assert sorted(texts) == sorted(EXPECTED)
    for name, text in texts.items():
        print(f"{name}: {' '.join(specify_lines(text))}")
        assert specify_lines(text) == EXPECTED[name]
        first, second = text.splitlines()[:2]
        assert first == verilog.GENERATOR_LINE
        assert "exlatch_test_typical" in second and "0.0966 ns" in second and "0.0234 pF" in second


def test_missing_liberty_fails(tmp_path, capsys):
    missing = tmp_path / "absent.lib"
    with pytest.raises(LibertyError, match="absent.lib"):
        Liberty(missing)

    print("the command writes nothing without its Liberty")
    assert verilog.main(["--lib", str(missing), "--out", str(tmp_path / "out")]) == 1
    assert str(missing) in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("old, new, named", [
    ("0.0966", "0.0977", ["exl_celem2_1", "cell_rise", "index_1 has no point at 0.0966"]),
    ("cell (exl_gglatch_d2_1)", "cell (exl_gglatch_d3_1)", ["exl_gglatch_d2_1", "cell_rise", "the cell is missing"]),
    ("timing_type : rising_edge;", "timing_type : falling_edge;", ["exl_gglatch_d2_1", "cell_rise", "rising_edge"]),
    ("timing_type : min_pulse_width;", "timing_type : minimum_period;", ["exl_gglatch_d2_1", "rise_constraint", "min_pulse_width"]),
])
def test_missing_point_or_arc_names_the_table(tmp_path, old, new, named):
    path = broken_case(tmp_path, old, new)
    with pytest.raises(LibertyError) as caught:
        every_model(path)
    print(caught.value)
    for text in [str(path), *named]:
        assert text in str(caught.value)


@pytest.mark.parametrize("garble", ["truncated", "not liberty", "bad number", "short row"])
def test_garbled_liberty_fails(tmp_path, garble):
    text = CASE.read_text()
    path = tmp_path / "garbled.lib"
    path.write_text({
        "truncated": text[:len(text) // 2],
        "not liberty": "exlatch_test_typical 0.0966 0.0234\n",
        "bad number": text.replace("0.180515", "0.18o515"),
        "short row": text.replace('"0.0917, 0.180515, 0.2466"', '"0.0917, 0.180515"'),
    }[garble])
    with pytest.raises(LibertyError) as caught:
        every_model(path)
    print(caught.value)
    assert str(path) in str(caught.value)


def test_models_compile_with_icarus(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    for name, text in every_model(CASE).items():
        source = tmp_path / f"{name}.v"
        source.write_text(text)
        for options in (["-g2012"], ["-g2012", "-gspecify"]):
            print(f"iverilog {' '.join(options)} {source.name}")
            result = subprocess.run(["iverilog", *options, "-o", str(tmp_path / "model.vvp"), str(source)],
                                    capture_output=True, text=True)
            assert result.returncode == 0, result.stderr

        # the preprocessed text, which signoff reads, keeps every path and check
        result = subprocess.run(["iverilog", "-g2012", "-E", "-o", "-", str(source)], capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        assert specify_lines(result.stdout) == EXPECTED[name]


def test_models_read_with_yosys_specify(tmp_path):
    assert shutil.which("yosys"), "yosys is not on PATH"
    for name, text in every_model(CASE).items():
        source = tmp_path / f"{name}.v"
        source.write_text(text)
        print(f"yosys read_verilog -specify {source.name}")
        result = subprocess.run(["yosys", "-q", "-p", f"read_verilog -specify {source}"], capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("cell", PLAIN, ids=lambda cell: cell.name)
def test_plain_cells_get_an_empty_module(cell, tmp_path):
    text = verilog.model_text(cell, None)
    print(text)
    assert f"module {cell.name} ();" in text and "specify" not in text
    assert shutil.which("iverilog"), "iverilog is needed for this test"
    source = tmp_path / f"{cell.name}.v"
    source.write_text(text)
    assert subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "model"), str(source)]).returncode == 0
