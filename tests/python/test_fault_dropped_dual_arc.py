import json
import subprocess
from pathlib import Path

import pytest

from patched_build import build_patched_anstick

ROOT = Path(__file__).resolve().parents[2]
PATCH = ROOT / "tests" / "faults" / "drop_dual_arc.patch"
CELL = ROOT / "tests" / "cases" / "stack2.stk"
RULES = ROOT / "rules" / "sky130.rules"
# the li1 pads of a diffusion contact and of the poly contact beside it, which the planted fault lets come too close
FIRST = "cp0"
SECOND = "pa"
LAYER = "li1"
RULE = "li.3"


def rule_space():
    for line in RULES.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == RULE:
            return int(fields[3]) // 5
    raise AssertionError(f"{RULE} is missing from the rule table")


def gap(shapes, first, second, layer):
    """Least x and y gaps between the shapes of two objects on one layer."""
    mine = [s["rect"] for s in shapes if s["object"] == first and s["layer"] == layer]
    theirs = [s["rect"] for s in shapes if s["object"] == second and s["layer"] == layer]
    assert mine and theirs, "shapes not found"
    best = None
    for a in mine:
        for b in theirs:
            dx = max(b[0] - a[2], a[0] - b[2])
            dy = max(b[1] - a[3], a[1] - b[3])
            if best is None or dx * dx + dy * dy < best[0] ** 2 + best[1] ** 2:
                best = (dx, dy)
    return best


def compact(anstick, out):
    run = subprocess.run([str(anstick), "compact", str(CELL), "--rules", str(RULES), "--json", str(out)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return json.loads(out.read_text())


@pytest.fixture(scope="module")
def patched_anstick(tmp_path_factory):
    return build_patched_anstick(PATCH, tmp_path_factory.mktemp("fault"))


def test_clean_build_keeps_the_pair_apart(tmp_path):
    data = compact(ROOT / "build" / "cmake" / "anstick", tmp_path / "clean.json")
    dx, dy = gap(data["shapes"], FIRST, SECOND, LAYER)
    assert max(dx, dy) >= rule_space()


def test_dropped_pair_breaks_the_rule_without_merging(patched_anstick, tmp_path):
    data = compact(patched_anstick, tmp_path / "patched.json")
    dx, dy = gap(data["shapes"], FIRST, SECOND, LAYER)
    space = rule_space()
    assert max(dx, dy) > 0, "the pads merge, which only LVS would see"
    assert max(dx, 0) ** 2 + max(dy, 0) ** 2 < space * space


def test_dropped_pair_leaves_a_gap_under_the_rule_on_both_axes(patched_anstick, tmp_path):
    data = compact(patched_anstick, tmp_path / "patched.json")
    dx, dy = gap(data["shapes"], FIRST, SECOND, LAYER)
    space = rule_space()
    assert 0 < dx < space, dx
    assert 0 < dy < space, dy


def test_patch_drops_exactly_one_pair(patched_anstick, tmp_path):
    clean = compact(ROOT / "build" / "cmake" / "anstick", tmp_path / "clean.json")["instance"]["duals"]
    patched = compact(patched_anstick, tmp_path / "patched.json")["instance"]["duals"]
    dropped = {pair["name"] for pair in clean} - {pair["name"] for pair in patched}
    assert dropped == {f"{FIRST} / {SECOND} {RULE}"}
    assert len(patched) == len(clean) - 1
