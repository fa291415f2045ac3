import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
ANSTICK = ROOT / "build" / "cmake" / "anstick"
RULES = ROOT / "rules" / "sky130.rules"
CHAINS = ROOT / "check" / "chain_cells.py"
BENCH = ROOT / "check" / "bench.py"


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load(BENCH)


def run(*args):
    return subprocess.run([sys.executable, *map(str, args)], capture_output=True, text=True, cwd=ROOT)


def test_committed_chains_are_what_the_generator_writes():
    result = run(CHAINS, "--check")
    assert result.returncode == 0, result.stderr


@pytest.fixture
def copy(tmp_path):
    for path in (ROOT / "tests" / "cases").glob("chain_*"):
        shutil.copy(path, tmp_path / path.name)
    return tmp_path


def test_check_passes_on_a_copy(copy):
    assert run(CHAINS, "--check", "--folder", copy).returncode == 0


def test_check_fails_on_an_edited_chain(copy):
    stick = copy / "chain_4.stk"
    stick.write_text(stick.read_text().replace("w=0.42", "w=0.50", 1))
    result = run(CHAINS, "--check", "--folder", copy)
    assert result.returncode == 1
    assert "chain_4.stk differs" in result.stderr


def test_check_fails_on_a_missing_chain(copy):
    (copy / "chain_32.spice").unlink()
    result = run(CHAINS, "--check", "--folder", copy)
    assert result.returncode == 1
    assert "chain_32.spice is missing" in result.stderr


@pytest.mark.parametrize("values", [[3, 1, 2], [2, 1, 3], [1, 3, 2]])
def test_median_in_any_order(values):
    assert bench.median(values) == 2


@pytest.mark.parametrize("own, process, expected", [(0.5, 2.0, 0.5), (None, 2.0, 2.0)])
def test_ratio_takes_the_run_of_its_own_where_there_is_one(own, process, expected):
    assert bench.ratio({"run_seconds": own, "process_seconds": process, "cpsat_seconds": 1.0}) == expected


def test_bench_writes_a_row_for_a_chain(tmp_path):
    out = tmp_path / "bench.md"
    result = run(BENCH, "--anstick", ANSTICK, "--rules", RULES, "--sticks", ROOT / "tests/cases/chain_1.stk",
                 "--out", out, "--work", tmp_path, "--repeats", "1")
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "| chain_1 | " in text
    assert "inverter chains" in text


def test_bench_fails_when_anstick_fails(tmp_path):
    result = run(BENCH, "--anstick", ANSTICK, "--rules", RULES, "--sticks", ROOT / "tests/cases/fingers4.stk",
                 "--out", tmp_path / "bench.md", "--work", tmp_path, "--repeats", "1")
    assert result.returncode == 1
    assert "fingers4: anstick failed" in result.stderr
    assert not (tmp_path / "bench.md").exists()
