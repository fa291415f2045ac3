import importlib.util
import json
import math
import random
import statistics
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "mismatch_lines.py"

spec = importlib.util.spec_from_file_location("mismatch_lines", SCRIPT)
lines = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lines)

# test pools on a 15 ps LSB, with steps 0.25 ps over it and offsets near -12.5 ps
LSB = 15.0
BASE = 0.25
OFFSET = -12.5
STEP = LSB + BASE


def write_pool(path, steps, offsets, lsb_ps=LSB):
    rows = [f"{offset!r},{index},{step!r},{index + 1}" for index, (step, offset) in enumerate(zip(steps, offsets))]
    text = f"# mismatch budget, corner tt_025C_1v80, test pool\n# lsb_ps {lsb_ps}\noffset_ps,sample,step_error_ps,seed\n"
    path.write_text(text + "\n".join(rows) + "\n")
    return path


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True, cwd=ROOT)


def figures(tmp_path, path):
    out = tmp_path / "figures.json"
    result = run(path, "--lines", 2000, "--pools", 2, "--json", out)
    report = json.loads(out.read_text())["files"][0]
    return result.returncode, report["dnl_lsb"], report["inl_lsb"]


# 20 of 2000 steps longer by extra, so about 13 % of lines hold exactly one of them, with a DNL of
# 14 * extra / (15 * STEP + extra). Lines with more of them lie lower. One offset 10 ps late puts
# about 1 % of lines far above the limit, too few to move the percentile.
@pytest.mark.parametrize("extra, status", [(8.55, 1), (8.40, 0)])
def test_dnl_percentile_at_the_limit(tmp_path, extra, status):
    steps = [BASE + extra] * 20 + [BASE] * 1980
    offsets = [OFFSET + 10.0] + [OFFSET] * 1999
    path = write_pool(tmp_path / "pool.csv", steps, offsets)
    returncode, dnl, inl = figures(tmp_path, path)
    expected = 14 * extra / (15 * STEP + extra)
    assert expected == pytest.approx(0.5044 if status else 0.4959, abs=1e-4)
    assert dnl["value"] == pytest.approx(expected, rel=1e-9)
    assert dnl["worst"] > 0.6
    assert dnl["nominal"] == pytest.approx(0, abs=1e-12)
    assert dnl["pass"] is not status
    assert inl["pass"]
    assert returncode == status


# two of 200 offsets later by shift. A line with one of them inside has INL and DNL of shift / STEP
# exactly, and only the rarer lines with one on the first threshold lie above. No sparse pool gives an
# INL near 1 with a DNL under 0.5, so the DNL fails in both cases and only the INL row is checked.
@pytest.mark.parametrize("shift, over", [(15.30, True), (15.20, False)])
def test_inl_percentile_at_the_limit(tmp_path, shift, over):
    offsets = [OFFSET + shift] * 2 + [OFFSET] * 198
    path = write_pool(tmp_path / "pool.csv", [BASE] * 200, offsets)
    returncode, dnl, inl = figures(tmp_path, path)
    assert inl["value"] == pytest.approx(shift / STEP, rel=1e-9)
    assert inl["value"] == pytest.approx(1.0033 if over else 0.9967, abs=1e-4)
    assert inl["pass"] is not over
    assert not dnl["pass"]
    assert returncode == 1


@pytest.mark.parametrize("thresholds, dnl, inl", [
    ([0, 13, 22, 31, 40], 0.3, 0.3),
    ([0, 9, 18, 27, 40], 0.3, 0.3),
    ([0, 7, 18, 29, 40], 0.3, 0.3),
    ([0, 11, 22, 33, 40], 0.3, 0.3),
])
def test_worst_error_in_either_order(thresholds, dnl, inl):
    assert lines.line_errors(thresholds) == pytest.approx((dnl, inl), rel=1e-12)


def test_percentile_by_nearest_rank():
    values = [3.0, 17.0, 5.5, 12.0, 1.0, 9.0, 20.0, 14.0, 7.0, 19.0]
    for ordered in (sorted(values), sorted(values, reverse=True), values):
        assert lines.percentile(ordered, 95) == 20.0
        assert lines.percentile(ordered, 90) == 19.0
        assert lines.percentile(ordered, 50) == 9.0
    assert lines.percentile(list(range(2000, 0, -1)), 95) == 1900
    assert lines.percentile(list(range(1, 2001)), 95) == 1900


# thresholds 5, 15, 27, 32, 45 give an LSB of 10 ps, steps of 10, 12, 5 and 13 ps, so step errors of
# 0, +0.2, -0.5 and +0.3 LSB, and threshold errors of 0, 0, +0.2, -0.3 and 0 LSB
def test_hand_calculation():
    assert lines.line_errors([5, 15, 27, 32, 45]) == pytest.approx((0.5, 0.3), rel=1e-12)

    # first two crossed, the LSB still from the end thresholds
    assert lines.line_errors([5, 3, 25, 35, 45]) == pytest.approx((1.2, 1.2), rel=1e-12)
    assert lines.line_errors([10, 5, 10]) == (math.inf, math.inf)

    # slice 1 takes its offset only, slice 3 both step errors
    assert lines.line_thresholds(10.0, [2.0, -5.0], [1.0, 0.0, 3.0]) == pytest.approx([1.0, 12.0, 20.0])


def test_lines_take_only_the_drawn_samples():
    errors = lines.build_lines(LSB, [BASE], [OFFSET], 3, random.Random(1))
    assert max(max(error) for error in errors) == pytest.approx(0, abs=1e-12)


GOOD = "# lsb_ps 15\nsample,step_error_ps,offset_ps\n0,0.1,-12.0\n1,-0.2,-11.5\n"


@pytest.mark.parametrize("text, where", [
    ("# lsb_ps 15\nsample,step_error_ps\n0,0.1\n", ":2:"),
    ("# lsb_ps 15\nsample,step_error_ps,offset_ps\n0,1.2.3,-12.0\n", ":3:"),
    ("# lsb_ps 15\nsample,step_error_ps,offset_ps\n0,0.1,-12.0\n1,nan,-11.5\n", ":4:"),
    ("# lsb_ps 15\nsample,step_error_ps,offset_ps\n0,0.1,inf\n", ":3:"),
    ("# lsb_ps 15\nsample,step_error_ps,offset_ps\n0,1e999,-12.0\n", ":3:"),
    ("# lsb_ps 15\nsample,step_error_ps,offset_ps\n0,,-12.0\n", ":3:"),
    ("# lsb_ps 15\nsample,step_error_ps,offset_ps\n0,0.1,-12.0,4\n", ":3:"),
    ("# lsb_ps 1.2.3\nsample,step_error_ps,offset_ps\n0,0.1,-12.0\n", ":1:"),
    ("# lsb_ps 0\nsample,step_error_ps,offset_ps\n0,0.1,-12.0\n", ":1:"),
    ("# corner tt_025C_1v80\nsample,step_error_ps,offset_ps\n0,0.1,-12.0\n", ": no '# lsb_ps"),
    ("", ": empty file"),
    ("# lsb_ps 15\nsample,step_error_ps,offset_ps\n", ": no sample rows"),
])
def test_bad_input_fails(tmp_path, text, where):
    good = tmp_path / "good.csv"
    good.write_text(GOOD)
    bad = tmp_path / "bad.csv"
    bad.write_text(text)
    result = run(good, bad, "--lines", 10, "--pools", 2)
    assert result.returncode == 1
    assert f"{bad}{where}" in result.stderr
    assert result.stdout == ""


def test_hash_line_is_a_comment(tmp_path):
    digest = "0" * 64
    path = tmp_path / "samples.csv"
    path.write_text(f"# sha256 cells/ans_trimdelay_1/ans_trimdelay_1.spice {digest}, benches/samplers/tgff.sp {digest}\n"
                    + GOOD)
    assert lines.read_samples(path) == lines.Samples(15.0, [0.1, -0.2], [-12.0, -11.5])


@pytest.mark.parametrize("path", sorted((ROOT / "reports").glob("mismatch_budget_x*_*.csv")), ids=lambda path: path.name)
def test_committed_samples_read(path):
    samples = lines.read_samples(path)
    assert len(samples.steps) == len(samples.offsets) == 200
    assert samples.lsb_ps > 0


# the largest of 15 unit normals stays under x in 95 % of lines where (2 Phi(x) - 1)^15 = 0.95
def test_spread_factor_by_hand():
    factor = lines.spread_factor()
    assert factor == pytest.approx(2.93, abs=0.005)
    assert (2 * statistics.NormalDist().cdf(factor) - 1) ** 15 == pytest.approx(0.95, rel=1e-9)
    assert lines.spread_factor(slices=2) == pytest.approx(1.96, abs=0.005)


# step sigma 0.3 ps and offset sigma 0.4 ps on a 10 ps LSB: 2.93 x sqrt(0.03^2 + 2 x 0.04^2) = 0.1793 LSB; the
# step's share is 0.033 LSB with the margin, which leaves sqrt((0.5 / 2.928)^2 - 0.033^2) / sqrt(2) = 0.1185 LSB
def test_shares_by_hand():
    steps = [0.3, -0.3] * 50
    offsets = [0.4, -0.4] * 50
    scale = math.sqrt(100 / 99)
    share = lines.shares(lines.Samples(10.0, steps, offsets), 0.5, margin=1.1)
    assert share["step_sigma_lsb"] == pytest.approx(0.03 * scale)
    assert share["offset_sigma_lsb"] == pytest.approx(0.04 * scale)
    assert share["predicted_dnl_lsb"] == pytest.approx(lines.spread_factor() * math.sqrt(0.0009 + 0.0032) * scale)
    assert share["step_share_lsb"] == pytest.approx(0.033 * scale)
    assert share["offset_share_lsb"] == pytest.approx(0.1185, abs=2e-4)
    assert lines.spread_factor() * math.hypot(share["step_share_lsb"], math.sqrt(2) * share["offset_share_lsb"]) == \
        pytest.approx(0.5)

    # the offset counts twice: the same spread on the other column predicts a smaller DNL
    swapped = lines.shares(lines.Samples(10.0, offsets, steps), 0.5, margin=1.1)
    assert swapped["predicted_dnl_lsb"] < share["predicted_dnl_lsb"]


# a step whose share alone reaches 0.5 / 2.928 = 0.1708 LSB leaves the sampler nothing
@pytest.mark.parametrize("sigma, fails", [(1.54, False), (1.55, True)])
def test_step_that_spends_the_budget_fails(sigma, fails):
    steps = [sigma, -sigma] * 50
    samples = lines.Samples(10.0, steps, [0.1, -0.1] * 50)
    if fails:
        with pytest.raises(lines.InputError, match="spends"):
            lines.shares(samples, 0.5, margin=1.1)
    else:
        assert lines.shares(samples, 0.5, margin=1.1)["offset_share_lsb"] > 0


def test_spent_budget_still_reports_the_figures(tmp_path):
    path = write_pool(tmp_path / "pool.csv", [BASE + 2.6, BASE - 2.6] * 100, [OFFSET] * 200)
    out = tmp_path / "figures.json"
    result = run(path, "--lines", 200, "--pools", 2, "--json", out)
    assert result.returncode == 1
    assert "FAIL: the step alone" in result.stdout
    report = json.loads(out.read_text())["files"][0]
    assert report["shares"] is None
    assert report["dnl_lsb"]["value"] > 0
