import json
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
ANSTICK = ROOT / "build" / "cmake" / "anstick"
RULES = ROOT / "rules" / "sky130.rules"



def refused():
    """Stick cases that must not compact, with their exit status."""
    table = {}
    for line in (ROOT / "tests" / "cases" / "refused.tsv").read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        name, status, _ = line.split("\t")
        table[name] = int(status)
    return table


REFUSED = refused()


def misses():
    """Stick cases that are meant to compact and do not yet."""
    table = {}
    for line in (ROOT / "tests" / "cases" / "misses.tsv").read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        name, reason = line.split("\t")
        table[name] = reason
    return table


MISSES = misses()


def listed(stick):
    if stick.stem in MISSES:
        return pytest.param(stick, marks=pytest.mark.xfail(strict=True, reason=f"listed miss: {MISSES[stick.stem]}"))
    return stick


STICKS = sorted(ROOT.glob("cells/*/*.stk")) + sorted((ROOT / "tests" / "cases").glob("*.stk"))


def compact(stick, tmp_path):
    out = tmp_path / f"{stick.stem}.json"
    run = subprocess.run([str(ANSTICK), "compact", str(stick), "--rules", str(RULES), "--json", str(out)],
                         capture_output=True, text=True)
    return run, out


def touch(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def pieces(shapes):
    """Each net's shapes, joined where one object holds them or where two on one layer touch."""
    parent = list(range(len(shapes)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i, a in enumerate(shapes):
        for j in range(i):
            b = shapes[j]
            if a["object"] == b["object"] or (a["layer"] == b["layer"] and touch(a["rect"], b["rect"])):
                parent[find(i)] = find(j)
    nets = {}
    for i, shape in enumerate(shapes):
        if shape["net"]:
            nets.setdefault(shape["net"], set()).add(find(i))
    return {net: len(roots) for net, roots in nets.items()}


def test_every_stick_file_is_listed_or_compacts():
    assert len(STICKS) >= 10
    assert set(REFUSED) <= {stick.stem for stick in STICKS}
    assert set(MISSES) <= {stick.stem for stick in STICKS}
    assert not set(MISSES) & set(REFUSED)


@pytest.mark.parametrize("stick", [listed(s) for s in STICKS], ids=lambda path: path.stem)
def test_placed_shapes_are_neither_empty_nor_inverted(stick, tmp_path):
    run, out = compact(stick, tmp_path)
    if stick.stem in REFUSED:
        assert run.returncode == REFUSED[stick.stem], run.stderr
        assert not out.exists()
        return
    assert run.returncode == 0, run.stderr
    shapes = json.loads(out.read_text())["shapes"]
    assert shapes
    bad = [(s["object"], s["layer"], s["rect"]) for s in shapes if not (s["rect"][0] < s["rect"][2] and
                                                                      s["rect"][1] < s["rect"][3])]
    assert bad == []


@pytest.mark.parametrize("stick", [listed(s) for s in STICKS if s.stem not in REFUSED], ids=lambda path: path.stem)
def test_every_net_is_one_piece(stick, tmp_path):
    run, out = compact(stick, tmp_path)
    assert run.returncode == 0, run.stderr
    split = {net: count for net, count in pieces(json.loads(out.read_text())["shapes"]).items() if count > 1}
    assert split == {}


def test_pin_drawn_below_its_contact_is_joined(tmp_path):
    run, out = compact(ROOT / "tests" / "cases" / "wire_order_below.stk", tmp_path)
    assert run.returncode == 0, run.stderr
    shapes = json.loads(out.read_text())["shapes"]
    assert pieces(shapes)["A"] == 1
    pin = next(s["rect"] for s in shapes if s["object"] == "A")
    contact = next(s["rect"] for s in shapes if s["object"] == "p1" and s["layer"] == "li1")
    assert pin[3] <= contact[3]


def shape(name, layer, net, rect):
    return {"object": name, "layer": layer, "net": net, "rect": rect}


@pytest.mark.parametrize("gap, expected", [(0, 1), (1, 2)])
def test_pieces_join_touching_shapes_and_split_a_gap(gap, expected):
    shapes = [shape("a", "li1", "n", [0, 0, 10, 10]), shape("b", "li1", "n", [10 + gap, 0, 20, 10])]
    assert pieces(shapes) == {"n": expected}
    assert pieces(list(reversed(shapes))) == {"n": expected}


def test_pieces_do_not_join_layers_that_touch():
    shapes = [shape("a", "li1", "n", [0, 0, 10, 10]), shape("b", "poly", "n", [5, 0, 20, 10])]
    assert pieces(shapes) == {"n": 2}


def test_pieces_join_the_layers_of_one_contact():
    shapes = [shape("c", "li1", "n", [0, 0, 10, 10]), shape("c", "poly", "n", [0, 0, 10, 10]),
              shape("w", "poly", "n", [10, 0, 20, 10])]
    assert pieces(shapes) == {"n": 1}
