import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
ANSTICK = ROOT / "build" / "cmake" / "anstick"
SCRIPT = ROOT / "check" / "optimality.py"
RULES = ROOT / "rules" / "sky130.rules"
CASE = ROOT / "tests" / "cases" / "unequal_first.inst"

spec = importlib.util.spec_from_file_location("optimality", SCRIPT)
optimality = importlib.util.module_from_spec(spec)
spec.loader.exec_module(optimality)


def run(*args):
    return subprocess.run([sys.executable, *map(str, args)], capture_output=True, text=True, cwd=ROOT)


def check(result_json, anstick=ANSTICK):
    return optimality.check_one("unequal_first", result_json, str(anstick), CASE, None, 100000, 1)


@pytest.fixture(scope="module")
def case_json(tmp_path_factory):
    out = tmp_path_factory.mktemp("cases") / "unequal_first.json"
    solved = subprocess.run([str(ANSTICK), "solve", str(CASE), "--json", str(out)], capture_output=True, text=True)
    assert solved.returncode == 0, solved.stderr
    return out


def changed(case_json, tmp_path, **fields):
    data = json.loads(case_json.read_text())
    data.update(fields)
    path = tmp_path / "changed.json"
    path.write_text(json.dumps(data))
    return path


def stand_in(tmp_path, body):
    """An anstick that answers enumerate with a fixed reply."""
    path = tmp_path / "anstick"
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(0o755)
    return path


def test_case_agrees(case_json):
    problems, row = check(case_json)
    assert problems == []
    assert (row["pairs"], row["bnb"], row["cpsat"], row["enumerated"]) == (2, 60, 60, 60)


def test_script_agrees_on_case(tmp_path):
    result = run(SCRIPT, "--anstick", ANSTICK, "--rules", RULES, "--build", tmp_path, "--cases", CASE)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "1 agreed, 0 disagreed" in result.stdout


def test_not_proven_fails(case_json, tmp_path):
    problems, _ = check(changed(case_json, tmp_path, status="not proven"))
    assert problems == ["unequal_first: branch and bound status is 'not proven', not proven"]


@pytest.mark.parametrize("shift", [1, -1])
def test_optimum_off_by_one_fails(case_json, tmp_path, shift):
    problems, _ = check(changed(case_json, tmp_path, optimum=60 + shift))
    assert problems == [f"unequal_first: CP-SAT optimum 60 differs from branch and bound's {60 + shift}",
                        f"unequal_first: enumeration gives 60, branch and bound {60 + shift}"]


@pytest.mark.parametrize("least, shown", [("59", "59"), ("61", "61"), ("infeasible", "None")])
def test_enumeration_disagreeing_fails(case_json, tmp_path, least, shown):
    anstick = stand_in(tmp_path, f'echo "$2: 2 dual pairs, 4 choices, 3 feasible, least width {least}, 0.000 s"')
    problems, _ = check(case_json, anstick)
    assert problems == [f"unequal_first: enumeration gives {shown}, branch and bound 60"]


@pytest.mark.parametrize("body, message", [
    ('echo "$2: least width 60"', "unreadable enumeration output: "),
    ("echo 'no such command' >&2; exit 1", "enumeration failed: no such command"),
])
def test_enumeration_unreadable_or_failed_fails(case_json, tmp_path, body, message):
    problems, _ = check(case_json, stand_in(tmp_path, body))
    assert len(problems) == 1 and message in problems[0]


def test_read_enumeration():
    line = "tests/cases/unequal_first.inst: 2 dual pairs, 4 choices, 3 feasible, least width 60, 0.000 s\n"
    assert optimality.read_enumeration(line) == 60
    assert optimality.read_enumeration(line.replace("width 60", "width infeasible")) is None


@pytest.mark.parametrize("output", [
    "",
    "x: 2 dual pairs, 4 choices, 3 feasible, least width sixty, 0.000 s",
    "x: 2 dual pairs, 4 choices, 3 feasible, least width 60",
    "x: 2 dual pairs, 4 choices, least width 60, 0.000 s",
])
def test_read_enumeration_unreadable_raises(output):
    with pytest.raises(RuntimeError, match="unreadable enumeration output"):
        optimality.read_enumeration(output)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("{not json", "cannot read"),
    ('{"status": "proven", "optimum": 60}', "has no instance"),
])
def test_missing_or_garbled_result_fails(tmp_path, text, message):
    path = tmp_path / "result.json"
    if text is not None:
        path.write_text(text)
    problems, row = check(path)
    assert row == {}
    assert len(problems) == 1 and message in problems[0]


def test_script_fails_on_missing_result(tmp_path):
    result = run(SCRIPT, "--anstick", ANSTICK, "--rules", RULES, "--build", tmp_path, "--cells", "ans_absent_1")
    assert result.returncode == 1
    assert "FAIL ans_absent_1: cannot read" in result.stdout
    assert "0 agreed, 1 disagreed" in result.stdout


def test_script_fails_on_nothing_to_check(tmp_path):
    result = run(SCRIPT, "--anstick", ANSTICK, "--rules", RULES, "--build", tmp_path)
    assert result.returncode == 2
    assert "nothing to check" in result.stderr


# expected widths and listed misses of stick cases

INV = ROOT / "tests" / "cases" / "kit_inv_1.stk"
INFEASIBLE = ROOT / "tests" / "cases" / "fingers4.stk"


def table(tmp_path, name, rows):
    path = tmp_path / name
    path.write_text("# comment\n" + "".join("\t".join(row) + "\n" for row in rows))
    return path


def sticks_run(tmp_path, sticks, widths=None, misses=None):
    args = [SCRIPT, "--anstick", ANSTICK, "--rules", RULES, "--build", tmp_path, "--sticks", *sticks]
    if widths:
        args += ["--widths", widths]
    if misses:
        args += ["--misses", misses]
    return run(*args)


@pytest.mark.parametrize("sites, code", [("3", 0), ("2", 1), ("4", 1)])
def test_expected_width_is_held_exactly(tmp_path, sites, code):
    result = sticks_run(tmp_path, [INV], widths=table(tmp_path, "widths.tsv", [("kit_inv_1", sites)]))
    assert result.returncode == code, result.stdout + result.stderr


def test_listed_miss_that_fails_passes_and_one_that_compacts_fails(tmp_path):
    misses = table(tmp_path, "misses.tsv", [("fingers4", "no corners"), ("kit_inv_1", "stale")])
    only_miss = sticks_run(tmp_path, [INFEASIBLE], misses=misses)
    assert only_miss.returncode == 0, only_miss.stdout + only_miss.stderr
    assert "listed miss fingers4: no corners" in only_miss.stdout
    stale = sticks_run(tmp_path, [INV], misses=misses)
    assert stale.returncode == 1
    assert "kit_inv_1: compacts, so it comes off the list of misses" in stale.stdout


def test_unlisted_failure_and_unrun_width_fail(tmp_path):
    assert sticks_run(tmp_path, [INFEASIBLE]).returncode == 1
    widths = table(tmp_path, "widths.tsv", [("kit_inv_1", "3"), ("never_run", "2")])
    result = sticks_run(tmp_path, [INV], widths=widths)
    assert result.returncode == 1
    assert "never_run: has an expected width and was not run" in result.stdout


def test_garbled_table_fails(tmp_path):
    garbled = tmp_path / "widths.tsv"
    garbled.write_text("kit_inv_1 3\n")
    assert sticks_run(tmp_path, [INV], widths=garbled).returncode == 2
    assert sticks_run(tmp_path, [INV], widths=tmp_path / "none.tsv").returncode == 2
