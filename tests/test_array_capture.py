"""Register file data capture tests."""

import os
import re
import shlex
import shutil
import subprocess
from pathlib import Path

import pytest

from exlatch.array import netlist, register_file
from exlatch.array.sampler import LibraryCell

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests/cases/array/capture_tb.v"
TOP = "capture_bench"
PASS = "PASS data capture at the rising edge of CLK"
OWN_CELLS = ("exl_gglatch_d2_1", "exl_gglatch_d4_1", "exl_tap_1", "exl_wcgate_1", "exl_wldrv_1",
             "exl_rdrv_1", "exl_fill_1", "exl_fill_2", "exl_fill_4")
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"


def build(depth):
    cells = [LibraryCell(name, ROOT / "views/lef" / f"{name}.lef", ROOT / "views/gds" / f"{name}.gds")
             for name in OWN_CELLS]
    return register_file.register_file(cells + register_file.kit_cells(), depth=depth)


@pytest.fixture(scope="module")
def block():
    return build(2)


@pytest.fixture(scope="module")
def kit_block():
    return build(register_file.KIT)


def models(block) -> list[Path]:
    """Own models of the cells the block places, then the kit's."""
    kit = {cell.name for cell in register_file.kit_cells()}
    own = sorted({instance.macro.name for instance in block.instances} - kit)
    return [ROOT / "views/verilog" / f"{name}.v" for name in own] + [
        KIT_MODELS / "sg13g2_stdcell.v", KIT_MODELS / "sg13g2_udp.v"]


def compile_bench(design: Path, sources: list[Path], output: Path) -> subprocess.CompletedProcess:
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    command = ["iverilog", "-gspecify", f"-DARRAY={design.stem}", "-s", TOP, "-o", str(output), str(BENCH),
               str(design), *map(str, sources)]
    print("$", shlex.join(command))
    result = subprocess.run(command, capture_output=True, text=True)

    # show the messages of the design and own models, only count the kit's
    messages = result.stderr.splitlines()
    kit = [line for line in messages if str(KIT_MODELS) in line]
    print("\n".join(line for line in messages if line not in kit))
    print(f"{len(kit)} messages from the kit models, exit {result.returncode}")
    return result


def simulate(text: str, block, tmp_path: Path) -> list[str]:
    design = tmp_path / f"{block.name}.v"
    design.write_text(text)
    sources = models(block)
    missing = [str(path) for path in sources if not path.is_file()]
    assert not missing, f"no model at {', '.join(missing)}"

    # compile and run the bench
    assert compile_bench(design, sources, tmp_path / "capture.vvp").returncode == 0
    assert shutil.which("vvp"), "vvp is not on PATH"
    command = ["vvp", "-n", str(tmp_path / "capture.vvp")]
    print("$", shlex.join(command))
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    return result.stdout.splitlines()


def failures(lines: list[str]) -> list[str]:
    return [line.split(": ", 1)[1] for line in lines if line.startswith("FAIL")]


def test_word_holds_the_data_of_its_edge(block, tmp_path):
    lines = simulate(netlist.verilog(block), block, tmp_path)
    assert not failures(lines)
    assert PASS in lines


def test_kit_array_reads_back_every_word(kit_block, tmp_path):
    assert kit_block.name == "exlatch_array_kit"
    lines = simulate(netlist.verilog(kit_block), kit_block, tmp_path)
    assert not failures(lines)
    assert PASS in lines
    assert sum(" reads " in line for line in lines) == 12


def test_kit_array_with_a_buffer_on_the_read_select_fails(kit_block, tmp_path):
    # deliberate test bug: TE_B driven through a buffer, so the selected word is the one disabled
    text, count = re.subn(r"sg13g2_inv_2 (word\d+_read_line) \(\.A\((select\d+)\), \.Y\(",
                          r"sg13g2_buf_2 \1 (.A(\2), .X(", netlist.verilog(kit_block))
    assert count == register_file.WORDS
    print(f"{count} read selects through a buffer")

    lines = simulate(text, kit_block, tmp_path)
    assert PASS not in lines
    assert len(failures(lines)) >= 8


def test_bits_fed_from_the_ports_take_late_data(block, tmp_path):
    # deliberate test bug: every bit takes D[b] straight instead of its capture flip-flop's data{b}
    text, count = re.subn(r"\.D\(data(\d+)\), \.W\(", r".D(D[\1]), .W(", netlist.verilog(block))
    assert count == register_file.WORDS * register_file.BITS
    print(f"{count} bits moved onto the D port")

    lines = simulate(text, block, tmp_path)
    assert PASS not in lines
    assert "word 2 reads a5, expected 5a" in failures(lines)
    assert "word 6 reads 3c, expected c3" in failures(lines)


@pytest.mark.parametrize("missing", ["absent", "left out"])
def test_compile_fails_without_a_model(block, tmp_path, missing):
    design = tmp_path / f"{block.name}.v"
    design.write_text(netlist.verilog(block))
    gate = ROOT / "views/verilog/exl_wcgate_1.v"
    sources = [path for path in models(block) if path != gate]
    if missing == "absent":
        sources.append(tmp_path / gate.name)
    print(f"clock gate model {missing}")
    assert compile_bench(design, sources, tmp_path / "capture.vvp").returncode != 0
