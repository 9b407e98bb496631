"""Verilog model tests."""

import shutil
import subprocess
from pathlib import Path

import pytest

from exlatch import netlists, verilog
from exlatch.liberty_tables import Liberty, LibertyError

CASE = Path(__file__).parent / "cases" / "verilog" / "typical.lib"
# the clock gate and drivers have their own made-up Liberty and testbench
PERIPHERY = CASE.with_name("periphery.lib")
BENCH = CASE.with_name("periphery_bench.v")
PERIPHERY_NAMES = ("exl_wcgate_1", "exl_wldrv_1", "exl_rdrv_1")

# cells with transistors have timing; the tap and fills get an empty module
CELLS = [cell for cell in netlists.library_cells() if cell.devices and cell.name not in PERIPHERY_NAMES]
PERIPHERY_CELLS = [cell for cell in netlists.library_cells() if cell.name in PERIPHERY_NAMES]
PLAIN = [cell for cell in netlists.library_cells() if not cell.devices]
CASES = [(CASE, CELLS, "exlatch_test_typical"), (PERIPHERY, PERIPHERY_CELLS, "exlatch_test_periphery")]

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
    "exl_wcgate_1": [
        "(CLK => GCLK) = (0.1182, 0.0947);",
        "$setup(EN, posedge CLK, 0.0631);",
        "$hold(posedge CLK, EN, -0.0214);",
    ],
    "exl_wldrv_1": [
        "(A => W) = (0.0893, 0.0768);",
        "(A => W_N) = (0.0712, 0.0825);",
    ],
    # OE takes 01, 10, 0z, z1, 1z, z0, the first two from the enable tables
    "exl_rdrv_1": [
        "(A => Z) = (0.1046, 0.0871);",
        "(OE => Z) = (0.1219, 0.0994, 0.0563, 0.1219, 0.0472, 0.0994);",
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


def without_timing(text: str, line: str) -> str:
    """The Liberty text with the timing group holding the given line taken out."""
    at = text.index(line)
    start = text.rindex("      timing () {", 0, at)
    end = text.index("\n      }\n", at) + len("\n      }")
    return text[:start] + text[end + 1:]


def every_model(path, cells=CELLS) -> dict:
    liberty = Liberty(path)
    return {cell.name: verilog.model_text(cell, liberty) for cell in cells}


@pytest.mark.parametrize("path, cells, library", CASES, ids=lambda value: getattr(value, "stem", ""))
def test_specify_numbers_come_from_the_table_points(path, cells, library):
    texts = every_model(path, cells)
    assert sorted(texts) == sorted(cell.name for cell in cells)
    for name, text in texts.items():
        print(f"{name}: {' '.join(specify_lines(text))}")
        assert specify_lines(text) == EXPECTED[name]
        first, second = text.splitlines()[:2]
        assert first == verilog.GENERATOR_LINE
        assert library in second and "0.0966 ns" in second and "0.0234 pF" in second


def test_periphery_case_catches_swaps():
    liberty = Liberty(PERIPHERY)
    delay_point = (verilog.DELAY_SLEW_NS, verilog.DELAY_LOAD_PF)
    check_point = (verilog.CONSTRAINT_SLEW_NS, verilog.CONSTRAINT_SLEW_NS)

    # check rise and fall differ on every arc
    for cell, pin, related, timing_type, point in [
        ("exl_wcgate_1", "GCLK", "CLK", "combinational", delay_point),
        ("exl_wldrv_1", "W", "A", "combinational", delay_point),
        ("exl_wldrv_1", "W_N", "A", "combinational", delay_point),
        ("exl_rdrv_1", "Z", "A", "combinational", delay_point),
        ("exl_rdrv_1", "Z", "OE", "three_state_enable", delay_point),
        ("exl_rdrv_1", "Z", "OE", "three_state_disable", delay_point[:1]),
    ]:
        rise, fall = (liberty.entry(cell, pin, related, timing_type, table, point)
                      for table in ("cell_rise", "cell_fall"))
        print(f"{cell} {related} -> {pin} {timing_type}: rise {rise:g}, fall {fall:g}")
        assert rise != fall

    # check setup takes the rise and hold the fall, so both orders are tried
    setup, hold = ([liberty.entry("exl_wcgate_1", "EN", "CLK", timing_type, table, check_point)
                    for table in ("rise_constraint", "fall_constraint")]
                   for timing_type in ("setup_rising", "hold_rising"))
    print(f"exl_wcgate_1 setup {setup}, hold {hold}")
    assert setup[0] > setup[1] and hold[1] > hold[0]


@pytest.mark.parametrize("line, named", [
    ("timing_type : three_state_disable;",
     ["exl_rdrv_1", "cell_rise of pin Z", "three_state_disable related to OE", "the timing group is missing"]),
    ("timing_type : setup_rising;",
     ["exl_wcgate_1", "rise_constraint of pin EN", "setup_rising related to CLK", "the timing group is missing"]),
])
def test_missing_periphery_arc_names_it(tmp_path, line, named):
    path = tmp_path / "broken.lib"
    path.write_text(without_timing(PERIPHERY.read_text(), line))
    with pytest.raises(LibertyError) as caught:
        every_model(path, PERIPHERY_CELLS)
    print(caught.value)
    for text in [str(path), *named]:
        assert text in str(caught.value)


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
    for name, text in {**every_model(CASE), **every_model(PERIPHERY, PERIPHERY_CELLS)}.items():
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
    for name, text in {**every_model(CASE), **every_model(PERIPHERY, PERIPHERY_CELLS)}.items():
        source = tmp_path / f"{name}.v"
        source.write_text(text)
        print(f"yosys read_verilog -specify {source.name}")
        result = subprocess.run(["yosys", "-q", "-p", f"read_verilog -specify {source}"], capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr


def run_bench(folder: Path, options: list[str], sources: list[Path]) -> list[str]:
    """Compile a testbench with its models in Icarus, run it and return what it printed."""
    print(f"iverilog {' '.join(options)} {' '.join(source.name for source in sources)}")
    result = subprocess.run(["iverilog", *options, "-o", str(folder / "bench.vvp"), *map(str, sources)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    result = subprocess.run(["vvp", "-n", str(folder / "bench.vvp")], capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


@pytest.mark.parametrize("options", [["-g2012"], ["-g2012", "-gspecify"]], ids=" ".join)
def test_periphery_bench_with_icarus(tmp_path, options):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp are needed for this test"
    sources = [BENCH]
    for name, text in every_model(PERIPHERY, PERIPHERY_CELLS).items():
        sources.append(tmp_path / f"{name}.v")
        sources[-1].write_text(text)

    # check the bench's own verdicts and the cases that matter most
    lines = run_bench(tmp_path, options, sources)
    assert "0 failures" in lines and not [line for line in lines if line.startswith("FAIL")]
    for line in ["ok GCLK after EN rose with CLK high = 0", "ok GCLK after EN fell with CLK high = 1",
                 "ok GCLK after CLK fell = 0", "ok Z with OE 0 and OE_N 1 = z",
                 "ok Z with OE and OE_N low = x", "ok Z with OE and OE_N high = x"]:
        assert line in lines


@pytest.mark.parametrize("cell", PLAIN, ids=lambda cell: cell.name)
def test_plain_cells_get_an_empty_module(cell, tmp_path):
    text = verilog.model_text(cell, None)
    print(text)
    assert f"module {cell.name} ();" in text and "specify" not in text
    assert shutil.which("iverilog"), "iverilog is needed for this test"
    source = tmp_path / f"{cell.name}.v"
    source.write_text(text)
    assert subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "model"), str(source)]).returncode == 0


@pytest.mark.parametrize("options", [["-g2012"], ["-g2012", "-gspecify"]], ids=" ".join)
def test_bit_model_through_a_word_line_overlap(tmp_path, options):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp are needed for this test"
    cell = next(cell for cell in CELLS if cell.name == "exl_gglatch_d2_1")
    source = tmp_path / f"{cell.name}.v"
    source.write_text(verilog.model_text(cell, Liberty(CASE)))
    lines = run_bench(tmp_path, options, [CASE.with_name("bit_bench.v"), source])
    assert "0 failures" in lines and not [line for line in lines if line.startswith("FAIL")]
    assert "ok W and W_N high, same data = 1" in lines
    assert "ok W and W_N high, other data = x" in lines
