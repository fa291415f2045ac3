import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "flow" / "magic" / "stream.tcl"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
TAP = ROOT / "build" / "mag" / "ans_tap_1.mag"


def stream(cell, folder):
    env = dict(os.environ, CELL=cell, MAG_DIR=str(folder), GDS_DIR=str(folder / "gds"), LEF_DIR=str(folder / "lef"))
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(SCRIPT)],
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, env=env, cwd=folder)


@pytest.fixture
def tap(tmp_path):
    assert TAP.is_file(), "make cells first"
    shutil.copy(TAP, tmp_path / "ans_tap_1.mag")
    return tmp_path


def test_tap_streams_without_a_mask_hint_warning(tap):
    run = stream("ans_tap_1", tap)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert "Mask-hint" not in run.stdout + run.stderr
    assert (tap / "gds" / "ans_tap_1.gds").stat().st_size > 0


@pytest.mark.parametrize("values", ["0 38 92", "0 38 92 195 0"])
def test_hints_not_in_groups_of_four_fail(tap, values):
    mag = tap / "ans_tap_1.mag"
    text = mag.read_text()
    assert "string MASKHINTS_HVTP " in text
    lines = [f"string MASKHINTS_HVTP {values}" if line.startswith("string MASKHINTS_HVTP ") else line
             for line in text.splitlines()]
    mag.write_text("\n".join(lines) + "\n")
    run = stream("ans_tap_1", tap)
    assert run.returncode == 1
    assert "not groups of four" in run.stderr


def test_magic_warning_on_a_loaded_subcell_fails(tap):
    # the subcell is read by magic itself, hints and all, so magic warns and the stream must stop
    (tap / "parent.mag").write_text(
        "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n"
        "use ans_tap_1 ans_tap_1_0\ntimestamp 0\ntransform 1 0 0 0 1 0\nbox 0 0 92 544\n"
        "<< labels >>\nflabel metal1 s 0 -48 92 48 0 FreeSans 200 0 0 0 VGND\nport 1 nsew ground bidirectional\n"
        "<< properties >>\nstring FIXED_BBOX 0 0 92 544\n<< end >>\n")
    run = stream("parent", tap)
    assert run.returncode == 1
    assert "magic warned: Mask-hint" in run.stderr


def test_line_stages_are_regular_vt_under_a_full_width_collar():
    for cell in ("ans_delay_1", "ans_trimdelay_1"):
        mag = ROOT / "build" / "mag" / f"{cell}.mag"
        assert mag.is_file(), "make cells first"
        text = mag.read_text()
        assert "<< pmos >>" in text and "<< pfethvt >>" not in text
        width = next(line.split()[4] for line in text.splitlines() if line.startswith("string FIXED_BBOX"))
        hint = next(line.split()[2:] for line in text.splitlines() if line.startswith("string MASKHINTS_HVTP "))
        assert len(hint) == 4 and hint[0] == "0" and hint[2] == width and hint[3] == "544"
        # above the kit's band edge at 1.25 um, at least hvtp.1 under the top of the row
        assert 250 < int(hint[1]) <= 544 - 76


def test_tap_implant_hints_reach_the_gds_from_any_folder(tap):
    # magic 8.3.629 wrote the second NSDM rectangle of this hint in some build folders and not in others while the
    # .mag also carried a LEFclass property, so the class is now set by stream.tcl and the GDS is read back here
    import klayout.db as db
    run = stream("ans_tap_1", tap)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    layout = db.Layout()
    layout.read(str(tap / "gds" / "ans_tap_1.gds"))
    nsdm = layout.layer(93, 44)
    boxes = sorted(str(shape.bbox()) for shape in layout.top_cell().shapes(nsdm).each())
    assert boxes == ["(0,-190;460,190)", "(0,1395;460,2530)"]
