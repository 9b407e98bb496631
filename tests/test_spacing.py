"""Y to YD spacing tests."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from exlatch import layers
from exlatch.study import spacing

ROOT = Path(__file__).parent.parent
CASE = Path(__file__).parent / "cases" / "spacing" / "diagonal.txt"
CELL = "exl_spacing_test"


def build(folder, rename=None, drop=()):
    """Write the text case as CELL.gds in the folder, with labels renamed or dropped."""
    rename = rename or {}
    layout = db.Layout()
    layout.dbu = 0.001
    cell = None
    for line in CASE.read_text().splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "cell":
            cell = layout.create_cell(words[1])
        elif words[0] == "label":
            if words[1] not in drop:
                text = db.Text(rename.get(words[1], words[1]), db.Trans(db.Point(int(words[2]), int(words[3]))))
                cell.shapes(layout.layer(*layers.METAL1_TEXT)).insert(text)
        else:
            cell.shapes(layout.layer(*getattr(layers, words[0]))).insert(db.Box(*map(int, words[1:])))
    path = folder / f"{cell.name}.gds"
    layout.write(str(path))
    return path


def test_diagonal_least_distance(tmp_path):
    nodes = spacing.find_nodes(build(tmp_path), CELL)
    measured = spacing.y_yd_um(tmp_path / f"{CELL}.gds", CELL)
    print(f"{len(nodes.y)} pieces on Y, {len(nodes.yd)} on YD, spacing {measured:.6f} um, hand 1.500 um")
    assert (len(nodes.y), len(nodes.yd)) == (2, 2)
    assert measured == pytest.approx(1.5, abs=1e-9)


@pytest.mark.parametrize("rename", [{}, {"Q_N": "YD", "YD": "Q_N"}], ids=["as_drawn", "swapped"])
def test_both_orders_agree(tmp_path, rename):
    measured = spacing.y_yd_um(build(tmp_path, rename=rename), CELL)
    print(f"labels renamed {rename}: spacing {measured:.3f} um")
    assert measured == pytest.approx(1.5, abs=1e-9)


def test_missing_yd_label_fails(tmp_path):
    path = build(tmp_path, drop={"YD"})
    with pytest.raises(spacing.SpacingError, match="no label YD") as error:
        spacing.y_yd_um(path, CELL)
    print(error.value)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("content, words", [(None, "no such GDS"), ("not a layout\n", "cannot read")],
                         ids=["missing", "junk"])
def test_unreadable_gds_fails(tmp_path, content, words):
    path = tmp_path / f"{CELL}.gds"
    if content is not None:
        path.write_text(content)
    with pytest.raises(spacing.SpacingError, match=words) as error:
        spacing.y_yd_um(path, CELL)
    print(error.value)
    assert str(path) in str(error.value)


def test_missing_top_cell_fails(tmp_path):
    path = build(tmp_path)
    with pytest.raises(spacing.SpacingError, match="no top cell exl_other_test") as error:
        spacing.y_yd_um(path, "exl_other_test")
    print(error.value)
    assert str(path) in str(error.value)


def run(folder):
    # run as signoff runs a command bench: from the project root, with nothing else in the environment
    arguments = ["-m", "exlatch.study.spacing", "--cell", CELL, "--gds", str(folder)]
    print(f"$ python {' '.join(arguments)}")
    result = subprocess.run([sys.executable, *arguments], cwd=ROOT, env={"PYTHONPATH": "."},
                            capture_output=True, text=True, timeout=60)
    print(f"exit {result.returncode}\n{result.stdout}{result.stderr}")
    return result


def test_command_prints_one_figure(tmp_path):
    build(tmp_path)
    result = run(tmp_path)
    assert (result.returncode, result.stdout, result.stderr) == (0, "y_yd_um = 1.500\n", "")


def test_command_fails_on_one_line(tmp_path):
    build(tmp_path, drop={"YD"})
    result = run(tmp_path)
    assert (result.returncode, result.stdout) == (1, "")
    assert len(result.stderr.splitlines()) == 1 and "no label YD" in result.stderr
