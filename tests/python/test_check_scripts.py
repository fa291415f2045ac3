import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
ANSTICK = ROOT / "build" / "cmake" / "anstick"
CPSAT = ROOT / "check" / "cpsat_check.py"
MINUTES = ROOT / "scripts" / "minutes.py"


def run(*args):
    return subprocess.run([sys.executable, *map(str, args)], capture_output=True, text=True, cwd=ROOT)


@pytest.fixture(scope="module")
def case_json(tmp_path_factory):
    out = tmp_path_factory.mktemp("cases") / "unequal_first.json"
    solved = subprocess.run([str(ANSTICK), "solve", str(ROOT / "tests/cases/unequal_first.inst"), "--json", str(out)],
                            capture_output=True, text=True)
    assert solved.returncode == 0, solved.stderr
    return out


def test_case_agrees(case_json):
    result = run(CPSAT, case_json)
    assert result.returncode == 0, result.stderr
    assert "CP-SAT optimum 60 equals anstick's" in result.stdout


def test_missing_instance_fails(tmp_path):
    result = run(CPSAT, tmp_path / "nothing.json")
    assert result.returncode == 2
    assert "is missing" in result.stderr


@pytest.mark.parametrize("text, message", [
    ("{not json", "is not JSON"),
    ('{"cell": "c"}', "has no instance"),
    ('{"instance": {"x": {"nodes": ["s", "t"], "arcs": []}}}', "has no graph y"),
    ('{"instance": {"x": {"nodes": ["s", "t"], "arcs": [{"from": 0, "to": 5, "weight": 1}]},'
     ' "y": {"nodes": ["s", "t"], "arcs": []}, "duals": []}}', "outside the graph"),
    ('{"instance": {"x": {"nodes": ["s", "t"], "arcs": [{"from": 0, "to": 1, "weight": true}]},'
     ' "y": {"nodes": ["s", "t"], "arcs": []}, "duals": []}}', "no integer weight"),
    ('{"instance": {"x": {"nodes": ["s", "t"], "arcs": []}, "y": {"nodes": ["s", "t"], "arcs": []},'
     ' "duals": [{"x": [{"from": 0, "to": 1, "weight": 1}]}]}}', "dual 0 has no y arc list"),
    ('{"instance": {"x": {"nodes": ["s", "t"], "arcs": []}, "y": {"nodes": ["s", "t"], "arcs": []},'
     ' "duals": [{"x": [{"from": 0, "to": 1, "weight": 1}], "y": []}]}}', "dual 0 has no y arc list"),
    ('{"instance": {"x": {"nodes": ["s", "t"], "arcs": []}, "y": {"nodes": ["s", "t"], "arcs": []},'
     ' "duals": [{"x": {"from": 0, "to": 1, "weight": 1}, "y": [{"from": 0, "to": 1, "weight": 1}]}]}}',
     "dual 0 has no x arc list"),
    ('{"instance": {"x": {"nodes": ["s", "t"], "arcs": []}, "y": {"nodes": ["s", "t"], "arcs": []},'
     ' "duals": [{"x": [{"from": 0, "to": 1, "weight": 1}], "y": [{"from": 0, "to": 9, "weight": 1}]}]}}',
     "outside the graph"),
])
def test_garbled_instance_fails(tmp_path, text, message):
    path = tmp_path / "garbled.json"
    path.write_text(text)
    result = run(CPSAT, path)
    assert result.returncode == 2
    assert message in result.stderr


def test_conflict_limit_too_small_fails(case_json):
    result = run(CPSAT, case_json, "--conflicts", "0")
    assert result.returncode == 1
    assert "not OPTIMAL" in result.stderr


@pytest.mark.parametrize("shift", [1, -1])
def test_disagreeing_optimum_fails(case_json, tmp_path, shift):
    data = json.loads(case_json.read_text())
    data["optimum"] += shift
    path = tmp_path / "shifted.json"
    path.write_text(json.dumps(data))
    result = run(CPSAT, path)
    assert result.returncode == 1
    assert "differs from anstick's" in result.stderr


def test_minutes_prints_steps_and_checks(tmp_path):
    steps = tmp_path / "minutes.tsv"
    steps.write_text("build\t0.50\t0\nunit\t1.25\t1\n")
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"name": "n", "verdict": "OPEN",
                                  "checks": {"drc": {"status": "pass", "seconds": 90.0}}}))
    result = run(MINUTES, steps, report)
    assert result.returncode == 0, result.stderr
    assert "unit" in result.stdout and "(exit 1)" in result.stdout
    assert "drc" in result.stdout and "1.50" in result.stdout


@pytest.mark.parametrize("steps_text, report_text, message", [
    (None, None, "is missing"),
    ("build 0.5\n", None, "unreadable line"),
    ("build\t0.5\t0\n", '{"name": "n", "checks": {"drc": {"status": "pass"}}}', "has no seconds"),
    ("build\t0.5\t0\n", '{"name": "n"}', "has no checks"),
])
def test_minutes_fails_on_bad_input(tmp_path, steps_text, report_text, message):
    steps = tmp_path / "minutes.tsv"
    if steps_text is not None:
        steps.write_text(steps_text)
    args = [MINUTES, steps]
    report = tmp_path / "report.json"
    if report_text is not None:
        report.write_text(report_text)
        args.append(report)
    elif steps_text is not None:
        args.append(report)
    result = run(*args)
    assert result.returncode == 1
    assert message in result.stderr
