import subprocess
import sys
from pathlib import Path

import pytest

from patched_build import build_patched_anstick

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "check" / "gate_distance.py"
RULES = ROOT / "rules" / "sky130.rules"
PATCH = ROOT / "tests" / "faults" / "collar_gate_close.patch"
DELAY = ROOT / "cells" / "ans_delay_1" / "ans_delay_1.stk"
ANSTICK = ROOT / "build" / "cmake" / "anstick"
UNIT = 5

# hand-written cells are two sites wide and one row tall
WIDTH = 184
TOP = 544
GATE_WIDTH = 30
GATE_HEIGHT = 84
KIT_BAND = 250


def rule(name, relaxed=False):
    for line in RULES.read_text().splitlines():
        fields = line.split("#")[0].split()
        if fields and fields[0] == name:
            return int(fields[4] if relaxed else fields[3])
    raise AssertionError(f"{name} is missing from the rule table")


def units(name, relaxed=False):
    value = rule(name, relaxed)
    assert value % UNIT == 0, name
    return value // UNIT


SPACE = units("hvtp.4")
COLLAR = TOP - units("hvtp.1")
CLEAR = COLLAR - SPACE - 10


def gate(x, top=CLEAR):
    return (x, top - GATE_HEIGHT, x + GATE_WIDTH, top)


def layout(tmp_path, pmos=(gate(77),), pfethvt=(), hvtp=f"0 {COLLAR} {WIDTH} {TOP}", name="cell", change=None):
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    for kind, rects in (("pmos", pmos), ("pfethvt", pfethvt)):
        if rects:
            lines.append(f"<< {kind} >>")
            lines += ["rect " + " ".join(map(str, rect)) for rect in rects]
    lines += ["<< properties >>", f"string FIXED_BBOX 0 0 {WIDTH} {TOP}", f"string MASKHINTS_HVTP {hvtp}", "<< end >>"]
    text = "\n".join(lines) + "\n"
    if change:
        text = change(text)
    path = tmp_path / f"{name}.mag"
    path.write_text(text)
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def passes(result):
    lines = result.stdout.strip().splitlines()
    assert result.returncode == 0, result.stdout + result.stderr
    assert lines[-1].startswith("PASS:"), result.stdout


def fails(result, *texts, code=1):
    lines = result.stdout.strip().splitlines()
    assert result.returncode == code, result.stdout + result.stderr
    assert lines[-1].startswith("FAIL:"), result.stdout
    for text in texts:
        assert text in result.stdout, result.stdout


def cell_line(result, name="cell"):
    found = [line for line in result.stdout.splitlines() if line.startswith(f"{name}: ")]
    assert len(found) == 1, result.stdout
    return found[0]


# built library cells

def library_cells():
    for line in (ROOT / "Makefile").read_text().splitlines():
        if line.startswith("CELLS :="):
            return line.split(":=")[1].split()
    raise AssertionError("no CELLS line in the Makefile")


def test_every_built_library_cell_passes():
    layouts = [ROOT / "build" / "mag" / f"{cell}.mag" for cell in library_cells()]
    missing = [path.name for path in layouts if not path.is_file()]
    assert not missing, f"make cells first ({', '.join(missing)} not in build/mag)"
    result = run(*layouts)
    passes(result)
    for cell in library_cells():
        cell_line(result, cell)


# planted fault: the hvtp.4 arc to the collar one unit short

@pytest.fixture(scope="module")
def patched_anstick(tmp_path_factory):
    return build_patched_anstick(PATCH, tmp_path_factory.mktemp("fault"))


def compact(anstick, folder):
    mag = folder / "ans_delay_1.mag"
    made = subprocess.run([str(anstick), "compact", str(DELAY), "--rules", str(RULES), "--mag", str(mag),
                           "--json", str(folder / "ans_delay_1.json")], capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
    return mag


def test_clean_compaction_of_the_delay_stage_passes(tmp_path):
    passes(run(compact(ANSTICK, tmp_path)))


def test_gate_5_nm_too_close_to_the_collar_fails(patched_anstick, tmp_path):
    result = run(compact(patched_anstick, tmp_path))
    fails(result, "hvtp.4: pmos gate", f"is {rule('hvtp.4') - UNIT} nm from HVTP, needs {rule('hvtp.4')} nm")
    assert f"least {rule('hvtp.4') - UNIT} nm to HVTP" in cell_line(result, "ans_delay_1")


# missing and garbled input

def test_missing_layout_fails(tmp_path):
    fails(run(tmp_path / "absent.mag"), "cannot be read", code=2)


def test_missing_layout_among_good_ones_fails(tmp_path):
    fails(run(layout(tmp_path), tmp_path / "absent.mag"), "absent: ", code=2)


@pytest.mark.parametrize("hint", [
    f"0 {COLLAR} {WIDTH}",
    f"0 {COLLAR} {WIDTH} {TOP} 0",
    f"0 {COLLAR} {WIDTH} top",
    "",
    f"0 {TOP} {WIDTH} {COLLAR}",
])
def test_garbled_hint_fails(tmp_path, hint):
    fails(run(layout(tmp_path, hvtp=hint)), code=2)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(f"string FIXED_BBOX 0 0 {WIDTH} {TOP}\n", ""), "no FIXED_BBOX"),
    (lambda text: "\n".join(line for line in text.splitlines() if "MASKHINTS_HVTP" not in line), "no MASKHINTS_HVTP"),
    (lambda text: text.replace(f"rect 77 {CLEAR - GATE_HEIGHT}", "rect 77"), "groups of four"),
    (lambda text: text.replace("magscale 1 2", "magscale 1 1"), "magscale"),
    (lambda text: "", "not a Magic layout"),
])
def test_unreadable_layout_fails(tmp_path, change, message):
    fails(run(layout(tmp_path, change=change)), message, code=2)


def test_rule_table_without_hvtp4_fails(tmp_path):
    table = tmp_path / "sky130.rules"
    table.write_text("".join(line for line in RULES.read_text().splitlines(keepends=True)
                             if not line.startswith("hvtp.4")))
    fails(run("--rules", table, layout(tmp_path)), "no rule hvtp.4", code=2)


# collar height

def test_collar_exactly_hvtp1_tall_passes(tmp_path):
    result = run(layout(tmp_path))
    passes(result)
    assert f"{rule('hvtp.1')} nm tall" in cell_line(result)


def test_collar_5_nm_under_hvtp1_fails(tmp_path):
    fails(run(layout(tmp_path, hvtp=f"0 {COLLAR + 1} {WIDTH} {TOP}")),
          f"hvtp.1: the collar is {rule('hvtp.1') - UNIT} nm tall")


def test_collar_short_of_the_row_top_fails(tmp_path):
    fails(run(layout(tmp_path, hvtp=f"0 {COLLAR - 10} {WIDTH} {TOP - 1}")), "up to the row top")


def test_collar_short_of_a_side_fails(tmp_path):
    fails(run(layout(tmp_path, hvtp=f"1 {COLLAR} {WIDTH} {TOP}")), "full cell width")


def test_collar_in_two_abutting_pieces_passes(tmp_path):
    passes(run(layout(tmp_path, hvtp=f"0 {COLLAR} 100 {TOP} 100 {COLLAR} {WIDTH} {TOP}")))


def test_collar_in_two_pieces_with_a_gap_fails(tmp_path):
    fails(run(layout(tmp_path, hvtp=f"0 {COLLAR} 100 {TOP} 101 {COLLAR} {WIDTH} {TOP}")), "full cell width")


# gate to collar

def test_gate_exactly_hvtp4_below_the_collar_passes(tmp_path):
    result = run(layout(tmp_path, pmos=[gate(77, COLLAR - SPACE)]))
    passes(result)
    assert f"least {rule('hvtp.4')} nm to HVTP" in cell_line(result)


def test_gate_5_nm_inside_hvtp4_of_the_collar_fails(tmp_path):
    fails(run(layout(tmp_path, pmos=[gate(77, COLLAR - SPACE + 1)])),
          f"is {rule('hvtp.4') - UNIT} nm from HVTP, needs {rule('hvtp.4')} nm")


def test_gate_touching_the_collar_fails(tmp_path):
    fails(run(layout(tmp_path, pmos=[gate(77, COLLAR)])), "is 0 nm from HVTP")


def test_gate_under_the_collar_fails(tmp_path):
    fails(run(layout(tmp_path, pmos=[gate(77, COLLAR + 10)])), "lies under HVTP")


def test_gate_near_a_second_hvtp_piece_fails(tmp_path):
    hint = f"0 {COLLAR} {WIDTH} {TOP} 0 0 60 {CLEAR - GATE_HEIGHT}"
    fails(run(layout(tmp_path, pmos=[gate(77)], hvtp=hint)), "hvtp.4: pmos gate")


# gate to the cell sides

def test_gates_exactly_hvtp4_from_both_sides_pass(tmp_path):
    result = run(layout(tmp_path, pmos=[gate(SPACE), gate(WIDTH - SPACE - GATE_WIDTH)]))
    passes(result)
    assert f"{rule('hvtp.4')} nm to the left side, {rule('hvtp.4')} nm to the right side" in cell_line(result)


def test_gate_5_nm_inside_the_left_margin_fails(tmp_path):
    fails(run(layout(tmp_path, pmos=[gate(SPACE - 1)])), f"is {rule('hvtp.4') - UNIT} nm from the left side")


def test_gate_5_nm_inside_the_right_margin_fails(tmp_path):
    fails(run(layout(tmp_path, pmos=[gate(WIDTH - SPACE - GATE_WIDTH + 1)])),
          f"is {rule('hvtp.4') - UNIT} nm from the right side")


# least distances, the closer gate first and last

@pytest.mark.parametrize("closer_first", [True, False], ids=["closer first", "closer last"])
@pytest.mark.parametrize("closer, farther, expected", [
    (gate(50, COLLAR - SPACE - 4), gate(100, COLLAR - SPACE - 9), f"least {(SPACE + 4) * UNIT} nm to HVTP"),
    (gate(SPACE + 3), gate(SPACE + 60), f"{(SPACE + 3) * UNIT} nm to the left side"),
    (gate(WIDTH - SPACE - 3 - GATE_WIDTH), gate(WIDTH - SPACE - 60 - GATE_WIDTH),
     f"{(SPACE + 3) * UNIT} nm to the right side"),
], ids=["HVTP", "left side", "right side"])
def test_least_distance_is_the_closer_gate(tmp_path, closer, farther, expected, closer_first):
    gates = [closer, farther] if closer_first else [farther, closer]
    result = run(layout(tmp_path, pmos=gates))
    passes(result)
    assert "2 pmos gates" in cell_line(result)
    assert expected in cell_line(result)


# gates split into pieces

def test_touching_pieces_are_one_gate(tmp_path):
    lower, upper = gate(77, CLEAR - 40), gate(77)
    upper = (upper[0], lower[3], upper[2], upper[3])
    result = run(layout(tmp_path, pmos=[lower, upper]))
    passes(result)
    assert "1 pmos gate," in cell_line(result)


def test_piece_of_a_split_gate_too_close_fails(tmp_path):
    lower = gate(77, COLLAR - SPACE - 40)
    upper = (lower[0], lower[3], lower[2], COLLAR - SPACE + 1)
    result = run(layout(tmp_path, pmos=[lower, upper]))
    fails(result, f"is {rule('hvtp.4') - UNIT} nm from HVTP")
    assert "1 pmos gate," in cell_line(result)


# kit band: pfethvt cells and the tap

def test_pfethvt_under_the_kit_band_passes(tmp_path):
    result = run(layout(tmp_path, pmos=(), pfethvt=[gate(77)], hvtp=f"0 {KIT_BAND} {WIDTH} {TOP}"))
    passes(result)
    assert "1 pfethvt gate" in cell_line(result)


def test_pfethvt_under_a_collar_fails(tmp_path):
    fails(run(layout(tmp_path, pmos=(), pfethvt=[gate(77)])), "kit band")


def test_pfethvt_beside_pmos_fails(tmp_path):
    fails(run(layout(tmp_path, pmos=[gate(40)], pfethvt=[gate(110)], hvtp=f"0 {KIT_BAND} {WIDTH} {TOP}")),
          "never mixes")


def test_cell_without_pfet_under_the_kit_band_passes(tmp_path):
    result = run(layout(tmp_path, pmos=(), hvtp=f"0 {KIT_BAND} {WIDTH} {TOP}"))
    passes(result)
    assert "no pfet gates" in cell_line(result)


def test_cell_without_pfet_and_part_width_hvtp_fails(tmp_path):
    fails(run(layout(tmp_path, pmos=(), hvtp=f"0 {KIT_BAND} {WIDTH // 2} {TOP}")), "full cell width")


# relaxed column

def test_gate_at_the_default_hvtp4_fails_the_relaxed_column(tmp_path):
    path = layout(tmp_path, pmos=[gate(77, COLLAR - SPACE)])
    passes(run(path))
    fails(run("--relaxed", path), f"needs {rule('hvtp.4', relaxed=True)} nm", "relaxed column")
