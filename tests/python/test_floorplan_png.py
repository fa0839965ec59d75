import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[2] / "scripts" / "floorplan_png.py"


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def write_macro(path, children=True):
    layout = db.Layout()
    layout.dbu = 0.005
    top = layout.create_cell("macro")
    if children:
        block = layout.create_cell("bldrv")
        block.shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, 10, 40))
        for column in range(2):
            top.insert(db.DCellInstArray(block.cell_index(), db.DTrans(db.DVector(10.81 * column, 0))))
    top.shapes(layout.layer(72, 20)).insert(db.DBox(-5, 0, -3.4, 40))
    layout.write(str(path))


def test_floorplan_png_draws_the_blocks(tmp_path):
    write_macro(tmp_path / "macro.gds")
    result = run(tmp_path / "macro.gds", tmp_path / "macro.png", 400)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "macro.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert "macro 25.81 x 40.00 um" in result.stdout


def test_floorplan_png_rejects_a_missing_gds(tmp_path):
    result = run(tmp_path / "absent.gds", tmp_path / "out.png")
    assert result.returncode == 1
    assert "no such GDS" in result.stderr
    assert not (tmp_path / "out.png").exists()


def test_floorplan_png_rejects_a_garbled_gds(tmp_path):
    (tmp_path / "bad.gds").write_bytes(b"this is no stream file")
    result = run(tmp_path / "bad.gds", tmp_path / "out.png")
    assert result.returncode == 1
    assert "cannot read" in result.stderr
    assert not (tmp_path / "out.png").exists()


def test_floorplan_png_rejects_a_macro_without_blocks(tmp_path):
    write_macro(tmp_path / "flat.gds", children=False)
    result = run(tmp_path / "flat.gds", tmp_path / "out.png")
    assert result.returncode == 1
    assert "places no blocks" in result.stderr


@pytest.mark.parametrize("args", [[], ["only.gds"], ["a.gds", "b.png", "wide"]])
def test_floorplan_png_rejects_bad_arguments(tmp_path, args):
    result = run(*args)
    assert result.returncode == 1
