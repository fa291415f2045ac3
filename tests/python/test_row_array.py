import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "check" / "row_array.py"
spec = importlib.util.spec_from_file_location("row_array", SCRIPT)
array = importlib.util.module_from_spec(spec)
spec.loader.exec_module(array)

ROW_CELLS = ["ans_tap_1", "ans_delay_1", "ans_trimdelay_1"]
SITES = {"ans_tap_1": 1, "ans_delay_1": 25, "ans_trimdelay_1": 25,
         "sky130_fd_sc_hd__tapvpwrvgnd_1": 1, "sky130_fd_sc_hd__nand2_1": 3, "sky130_fd_sc_hd__fill_1": 1,
         "sky130_fd_sc_hd__dfxtp_1": 16}
DBU_SITE = 460
DBU_ROW = 2720


def lef_text(names):
    return "VERSION 5.7 ;\n" + "".join(
        f"MACRO {name}\n  CLASS CORE ;\n  SIZE {SITES[name] * 0.46:.3f} BY 2.720 ;\nEND {name}\n" for name in names)


def gds_file(path, names):
    """One box on the boundary layer for each cell, its own width."""
    layout = db.Layout()
    layout.dbu = 0.001
    boundary = layout.layer(235, 4)
    for name in names:
        layout.create_cell(name).shapes(boundary).insert(db.Box(0, 0, SITES[name] * DBU_SITE, DBU_ROW))
    layout.write(str(path))


@pytest.fixture
def inputs(tmp_path):
    kit = [name for name in SITES if name not in ROW_CELLS]
    gds_file(tmp_path / "kit.gds", kit)
    (tmp_path / "kit.lef").write_text(lef_text(kit))
    for cell in ROW_CELLS:
        gds_file(tmp_path / f"{cell}.gds", [cell])
        (tmp_path / f"{cell}.lef").write_text(lef_text([cell]))
    return tmp_path


def run(folder, cells=ROW_CELLS):
    return subprocess.run([sys.executable, str(SCRIPT), "--cells", *cells, "--gds", str(folder / "{cell}.gds"),
                           "--lef", str(folder / "{cell}.lef"), "--kit-gds", str(folder / "kit.gds"),
                           "--kit-lef", str(folder / "kit.lef"), "--out", str(folder / "out" / "row_array.gds")],
                          capture_output=True, text=True)


def written(path):
    """(name, row, left site, width in sites) of every instance, with the orientation found for each row."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(array.TOP)
    placed, turns = [], {}
    for instance in top.each_inst():
        trans = instance.trans
        name = instance.cell.name
        if trans.is_mirror():
            assert trans.angle == 0
            row = trans.disp.y // DBU_ROW - 1
        else:
            row = trans.disp.y // DBU_ROW
        assert trans.disp.x % DBU_SITE == 0
        turns.setdefault(row, set()).add("MX" if trans.is_mirror() else "R0")
        placed.append((name, row, trans.disp.x // DBU_SITE, SITES[name]))
    return placed, turns


def test_missing_cell_gds_fails(inputs):
    (inputs / "ans_delay_1.gds").unlink()
    result = run(inputs)
    assert result.returncode == 1
    assert "FAIL: row_array: missing" in result.stdout
    assert "ans_delay_1.gds" in result.stdout
    assert not (inputs / "out" / "row_array.gds").exists()


def test_gds_without_its_cell_fails(inputs):
    gds_file(inputs / "ans_delay_1.gds", ["ans_trimdelay_1"])
    result = run(inputs)
    assert result.returncode == 1
    assert "holds no cell ans_delay_1" in result.stdout


def test_rows_alternate_and_abut(inputs):
    result = run(inputs)
    assert result.returncode == 0, result.stdout + result.stderr
    placed, turns = written(inputs / "out" / "row_array.gds")

    assert sorted(turns) == list(range(array.ROWS))
    assert all(turns[row] == {array.orientation(row)} for row in turns)
    assert [array.orientation(row) for row in range(array.ROWS)] == ["R0", "MX"] * 3 + ["R0"]

    ends = set()
    for row in range(array.ROWS):
        cells = sorted((x, width) for _, placed_row, x, width in placed if placed_row == row)
        assert cells[0][0] == 0
        for (x, width), (next_x, _) in zip(cells, cells[1:]):
            assert next_x == x + width, f"row {row} has a gap or an overlap at site {next_x}"
        ends.add(cells[-1][0] + cells[-1][1])
    assert len(ends) == 1


def test_every_end_meets_the_named_neighbours(inputs):
    assert run(inputs).returncode == 0
    placed, _ = written(inputs / "out" / "row_array.gds")
    found = array.corners(placed)

    assert array.missing_corners(ROW_CELLS, found) == []
    for turn, direction in [("R0", "above"), ("R0", "below"), ("MX", "above"), ("MX", "below")]:
        assert ("ans_delay_1", turn, "left", direction, "ans_delay_1") in found
        assert ("ans_delay_1", turn, "right", direction, "sky130_fd_sc_hd__dfxtp_1") in found
        assert ("ans_trimdelay_1", turn, "right", direction, "ans_tap_1") in found
    assert array.far_from_tap(placed, SITES) == []


def test_row_cells_meet_diagonally_with_the_kit_on_the_other_diagonal():
    # the corners that only the HVTP collar keeps clean
    rows = array.rows_from_cuts(array.cuts(ROW_CELLS), SITES)
    placed = array.place(rows, SITES)
    starts, ends = {}, {}
    for name, row, x, width in placed:
        starts.setdefault(row, {})[x] = name
        ends.setdefault(row, {})[x + width] = name
    collared = {"ans_delay_1", "ans_trimdelay_1"}
    pairs = set()
    for row in range(0, array.ROWS - 1, 2):
        for x in ends[row].keys() & starts[row].keys() & ends[row + 1].keys() & starts[row + 1].keys():
            diagonal = {ends[row][x], starts[row + 1][x]}
            other = {starts[row][x], ends[row + 1][x]}
            if diagonal <= collared and not other & collared:
                pairs.add(tuple(sorted(diagonal)))
    assert pairs == {("ans_delay_1",), ("ans_trimdelay_1",), ("ans_delay_1", "ans_trimdelay_1")}


def test_a_dropped_cut_is_reported():
    columns = array.cuts(ROW_CELLS)
    dropped = array.KIT_NEIGHBOURS.index("sky130_fd_sc_hd__dfxtp_1")
    assert columns[dropped][0] == ("sky130_fd_sc_hd__dfxtp_1", array.OTHER_DIAGONAL)
    placed = array.place(array.rows_from_cuts(columns[:dropped] + columns[dropped + 1:], SITES), SITES)
    missing = array.missing_corners(ROW_CELLS, array.corners(placed))
    assert ("ans_delay_1", "MX", "left", "above", "sky130_fd_sc_hd__dfxtp_1") in missing


def test_a_row_without_taps_is_reported():
    placed = [("ans_delay_1", 0, 0, 25), ("sky130_fd_sc_hd__fill_1", 0, 25, 1)]
    assert array.far_from_tap(placed, SITES) == [("ans_delay_1", 0, 0)]


def test_more_row_cells_still_meet_every_neighbour():
    cells = ROW_CELLS + ["ans_extra_1", "ans_other_1"]
    widths = dict(SITES, ans_extra_1=5, ans_other_1=7)
    placed = array.place(array.rows_from_cuts(array.cuts(cells), widths), widths)
    assert array.missing_corners(cells, array.corners(placed)) == []
