import json
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
ANSTICK = ROOT / "build" / "cmake" / "anstick"
RULES = ROOT / "rules" / "sky130.rules"
CASES = ROOT / "tests" / "cases"

# the band every cell has, Magic's NPC growth around a poly contact and npc.2, in 5 nm units
BAND = (195, 269)
GROW = 20
MARGIN = 54


def skipped():
    names = set()
    for table in ("refused.tsv", "misses.tsv"):
        for line in (CASES / table).read_text().splitlines():
            if line.strip() and not line.startswith("#"):
                names.add(line.split("\t")[0])
    return names


STICKS = [s for s in sorted(ROOT.glob("cells/*/*.stk")) + sorted(CASES.glob("*.stk")) if s.stem not in skipped()]


def compact(stick, tmp_path):
    mag, out = tmp_path / f"{stick.stem}.mag", tmp_path / f"{stick.stem}.json"
    run = subprocess.run([str(ANSTICK), "compact", str(stick), "--rules", str(RULES), "--mag", str(mag), "--json", str(out)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    hint = next((line for line in mag.read_text().splitlines() if line.startswith("string MASKHINTS_NPC ")), None)
    values = [int(v) for v in hint.split()[2:]] if hint else []
    rects = [values[i:i + 4] for i in range(0, len(values), 4)]
    return json.loads(out.read_text()), rects


def inside(rect, outer):
    return outer[0] <= rect[0] and rect[2] <= outer[2] and outer[1] <= rect[1] and rect[3] <= outer[3]


@pytest.mark.parametrize("stick", STICKS, ids=lambda path: path.stem)
def test_every_poly_contact_lies_in_the_drawn_band(stick, tmp_path):
    result, rects = compact(stick, tmp_path)
    if not rects:
        # a tap holds no poly and no band
        assert not [s for s in result["shapes"] if s["layer"] == "polylicon"]
        return
    width = result["sites"] * result["site"]
    assert rects[0] == [0, BAND[0], width, BAND[1]]
    assert len(rects) in (1, 2)
    if len(rects) == 2:
        widened = rects[1]
        assert widened[0] == MARGIN and widened[2] == width - MARGIN
        assert widened[1] < BAND[0] or widened[3] > BAND[1]
    for shape in result["shapes"]:
        if shape["layer"] != "polylicon":
            continue
        x1, y1, x2, y2 = shape["rect"]
        npc = [x1 - GROW, y1 - GROW, x2 + GROW, y2 + GROW]
        assert any(inside(npc, rect) for rect in rects), (shape["object"], npc, rects)


def test_two_contact_heights_widen_the_band_inside_the_margins(tmp_path):
    result, rects = compact(CASES / "band_two_heights.stk", tmp_path)
    assert len(rects) == 2
    pb = next(s["rect"] for s in result["shapes"] if s["object"] == "pb" and s["layer"] == "polylicon")
    assert rects[1][3] == pb[3] + GROW
    assert pb[0] - GROW >= MARGIN


@pytest.mark.parametrize("cell", ["ans_delay_1", "ans_trimdelay_1"])
def test_line_stages_keep_the_common_band(cell, tmp_path):
    _, rects = compact(ROOT / "cells" / cell / f"{cell}.stk", tmp_path)
    assert len(rects) == 1
