"""exlatch command."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from exlatch.__main__ import STEPS

SCRIPT = Path(sys.executable).parent / "exlatch"


def run(arguments, cwd):
    # run the installed script as a user would, without the checkout on PYTHONPATH
    environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    print(f"$ exlatch {' '.join(arguments)}  (in {cwd})")
    result = subprocess.run([str(SCRIPT), *arguments], cwd=cwd, env=environment,
                            capture_output=True, text=True, timeout=120)
    print(f"exit {result.returncode}\n{result.stdout}{result.stderr}")
    return result


def snapshot(folder: Path) -> dict:
    return {path.relative_to(folder): path.read_bytes()
            for path in sorted(folder.rglob("*")) if path.is_file()}


def test_installed_script_answers_help(tmp_path):
    assert SCRIPT.is_file(), f"no installed exlatch script beside {sys.executable}"
    result = run(["--help"], tmp_path)
    assert result.returncode == 0
    for step in STEPS:
        assert f"\n  {step} " in result.stdout
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("step", list(STEPS))
def test_every_step_answers_help(step, tmp_path):
    result = run([step, "--help"], tmp_path)
    assert result.returncode == 0
    assert result.stdout.startswith(f"usage: exlatch {step}")


def test_unknown_step_is_refused(tmp_path):
    result = run(["netlist"], tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.count("\n") == 1
    assert "unknown step 'netlist'" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_missing_step_is_refused(tmp_path):
    result = run([], tmp_path)
    assert result.returncode == 2
    assert "name a step" in result.stderr


@pytest.mark.parametrize("arguments", [
    ["netlists", "--depth", "3"],
    ["netlists", "--depth", "2", "--depth", "3"],
    ["layout", "--all", "--depth", "3"],
    ["layout", "--cell", "exl_gglatch_d3_1"],
])
def test_refused_depth_leaves_output_alone(arguments, tmp_path):
    # seed the default output folders with an earlier build
    for folder in ("build/spice", "build/gds"):
        (tmp_path / folder).mkdir(parents=True)
        (tmp_path / folder / "earlier.txt").write_text("earlier build\n")
    before = snapshot(tmp_path)

    result = run(arguments, tmp_path)
    assert result.returncode == 2
    assert result.stderr.count("\n") == 1
    assert "'3'" in result.stderr or "d3" in result.stderr
    assert result.stderr.startswith(f"exlatch {arguments[0]}: ")
    assert snapshot(tmp_path) == before


def test_step_runs_its_module(tmp_path):
    result = run(["netlists", "--depth", "6", "--out", "spice"], tmp_path)
    assert result.returncode == 0
    assert sorted(path.name for path in (tmp_path / "spice").iterdir()) == [
        "exl_celem2_1.spice", "exl_fill_1.spice", "exl_fill_2.spice", "exl_fill_4.spice", "exl_gglatch_d6_1.spice",
        "exl_rdrv_1.spice", "exl_tap_1.spice", "exl_wcgate_1.spice", "exl_wldrv_1.spice"]
