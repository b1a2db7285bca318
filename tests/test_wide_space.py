"""The wide-line space check that make layout runs on the drawn stages (layout/stages.py)."""

import os
import subprocess
from pathlib import Path

import gdstk
import pytest

STAGES = Path(__file__).resolve().parent.parent / "layout" / "stages.py"
PYTHON = os.environ.get("PYTHON_EXE", "python3")


def run(tmp_path, name, boxes):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    for layer, x0, y0, x1, y1 in boxes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer))
    path = tmp_path / f"{name}.gds"
    library.write_gds(str(path))
    done = subprocess.run([PYTHON, str(STAGES), "--wide-space", str(path)], capture_output=True, text=True)
    assert done.returncode in (0, 1), done.stderr
    return done.returncode, done.stdout


@pytest.mark.parametrize("gap, width, broken", [(0.22, 0.3, True), (0.24, 0.3, False), (0.22, 1.0, True),
                                                (0.24, 1.0, False)])
def test_metal2_beside_a_wide_line(tmp_path, gap, width, broken):
    # a 1 um wide line and a narrow or a wide one, side by side over 1.5 um
    code, text = run(tmp_path, "case", [(10, 0, 0, 1.0, 1.5), (10, 1.0 + gap, 0, 1.0 + gap + width, 1.5)])
    assert code == (1 if broken else 0)
    assert ("case M2.e: 1 under 0.24 um" in text) == broken


def test_narrow_lines_and_a_short_run_keep_the_least_space(tmp_path):
    # two 0.3 um lines 0.22 um apart, and a wide line beside a 0.3 um one over 1 um only
    code, text = run(tmp_path, "narrow", [(67, 0, 0, 0.3, 3.0), (67, 0.52, 0, 0.82, 3.0),
                                          (67, 3.0, 0, 4.0, 1.0), (67, 4.22, 0, 4.52, 1.0)])
    assert (code, text.strip()) == (0, "")


def test_metal1_has_its_own_figures(tmp_path):
    # M1.e asks 0.22 um beside a line wider than 0.3 um
    code, text = run(tmp_path, "m1", [(8, 0, 0, 0.5, 2.0), (8, 0.71, 0, 0.9, 2.0)])
    assert code == 1 and "m1 M1.e: 1 under 0.22 um beside a line wider than 0.3 um" in text
