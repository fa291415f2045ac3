import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "check" / "same_as_kit.py"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
KIT_TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"


def run(gds, cell, kit=KIT, kit_cell=KIT_TAP):
    return subprocess.run([sys.executable, str(SCRIPT), "--gds", str(gds), "--cell", cell, "--kit-gds", str(kit),
                           "--kit-cell", kit_cell], capture_output=True, text=True)


def kit_copy(tmp_path, name, change):
    """The kit tap copied into a file of its own, after a change to the copy."""
    source = db.Layout()
    source.read(str(KIT))
    layout = db.Layout()
    layout.dbu = source.dbu
    target = layout.create_cell("copy")
    target.copy_tree(source.cell(KIT_TAP))
    change(layout, target)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def test_drawn_tap_differs_from_the_kit_tap():
    result = run(ROOT / "build/gds/ans_tap_1.gds", "ans_tap_1")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "differs" in result.stdout


def test_the_kit_tap_equals_itself():
    result = run(KIT, KIT_TAP)
    assert result.returncode == 1
    assert "equals" in result.stdout


@pytest.mark.parametrize("rotation, mirror", [(2, False), (0, True), (1, True)])
def test_a_turned_and_moved_copy_is_still_equal(tmp_path, rotation, mirror):
    def turn(layout, cell):
        cell.transform(db.Trans(rotation, mirror, 1234, -567))
    result = run(kit_copy(tmp_path, "turned", turn), "copy")
    assert result.returncode == 1, result.stdout + result.stderr


def test_diffusion_one_grid_step_longer_differs(tmp_path):
    def stretch(layout, cell):
        index = layout.find_layer(65, 44)
        box = next(iter(cell.shapes(index).each())).bbox()
        cell.shapes(index).insert(db.Box(box.left, box.top, box.right, box.top + 5))
    result = run(kit_copy(tmp_path, "stretched", stretch), "copy")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "diffusion" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.gds", "ans_tap_1")
    assert result.returncode == 2
    assert "is missing" in result.stderr


def test_missing_cell_fails():
    result = run(KIT, "nokit_cell")
    assert result.returncode == 2
    assert "holds no cell" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream")
    result = run(path, "ans_tap_1")
    assert result.returncode == 2
