"""Layout picture and area"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "png.py"


def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    if not python or not os.path.isfile(python):
        pytest.fail("PYTHON_EXE does not name the Python that has the klayout module")
    return python


def make_gds(path, width, height):
    # Draw one box on metal 1 in a cell named top
    code = ("import klayout.db as db, sys\n"
            "layout = db.Layout(); layout.dbu = 0.001\n"
            "cell = layout.create_cell('top')\n"
            "cell.shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, float(sys.argv[2]), float(sys.argv[3])))\n"
            "layout.write(sys.argv[1])\n")
    subprocess.run([klayout_python(), "-c", code, str(path), str(width), str(height)], check=True)


def run(*args):
    return subprocess.run([klayout_python(), str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_area_of_a_known_box(tmp_path):
    gds = tmp_path / "box.gds"
    make_gds(gds, 10, 20)
    result = run(gds, "top", tmp_path / "box.png", "--no-image")
    assert result.returncode == 0, result.stderr
    assert "10.00 um x 20.00 um, area 200.0 um2" in result.stdout


def test_picture_is_written(tmp_path):
    gds = tmp_path / "box.gds"
    make_gds(gds, 30, 5)
    result = run(gds, "top", tmp_path / "box.png")
    assert result.returncode == 0, result.stderr
    assert "30.00 um x 5.00 um" in result.stdout
    assert (tmp_path / "box.png").read_bytes()[:4] == b"\x89PNG"


def test_missing_layout_fails(tmp_path):
    result = run(tmp_path / "none.gds", "top", tmp_path / "x.png")
    assert result.returncode != 0
    assert "no layout" in result.stderr


def test_missing_cell_fails(tmp_path):
    gds = tmp_path / "box.gds"
    make_gds(gds, 10, 20)
    result = run(gds, "nocell", tmp_path / "x.png")
    assert result.returncode != 0
    assert "has no cell nocell" in result.stderr


def test_garbled_layout_fails(tmp_path):
    gds = tmp_path / "bad.gds"
    gds.write_bytes(b"not a layout")
    result = run(gds, "top", tmp_path / "x.png")
    assert result.returncode != 0
