import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
SIZING_DECK = (BENCHES / "delay_sizing.sp").read_text()

# stands in for ngspice, so no test here runs a simulation
STAND_IN = """#!/bin/sh
if [ "$1" = "-v" ]; then
  echo "** ngspice-00 : stand-in"
  exit 0
fi
cat "$STAND_IN/${2%.sp}.log"
exit "$(cat "$STAND_IN/${2%.sp}.status" 2>/dev/null || echo 0)"
"""


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sizing = load("delay_sizing")
mismatch = load("stage_mismatch")


def bench(tmp_path, script, logs, *args, statuses=None):
    """Runs a copy of a bench script, so that its decks and logs go to tmp_path and not to build/."""
    benches = tmp_path / "benches"
    benches.mkdir()
    for name in (script, "delay_sizing.sp", "stage_mismatch.sp"):
        shutil.copy(BENCHES / name, benches / name)
    binaries = tmp_path / "bin"
    binaries.mkdir()
    ngspice = binaries / "ngspice"
    ngspice.write_text(STAND_IN)
    ngspice.chmod(0o755)
    stand_in = tmp_path / "logs"
    stand_in.mkdir()
    for corner, text in logs.items():
        (stand_in / f"{corner}.log").write_text(text)
    for corner, status in (statuses or {}).items():
        (stand_in / f"{corner}.status").write_text(f"{status}\n")
    constants = tmp_path / "pdk/sky130A/libs.tech/combined/continuous/models_global.spice"
    constants.parent.mkdir(parents=True)
    constants.write_text("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 0.0035\n+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 0.004\n")
    environment = dict(os.environ, PATH=f"{binaries}{os.pathsep}{os.environ['PATH']}", STAND_IN=str(stand_in),
                       PDK_ROOT=str(tmp_path / "pdk"))
    return subprocess.run([sys.executable, str(benches / script), *args], capture_output=True, text=True,
                          cwd=tmp_path, env=environment)


# delay sizing

# LSBs of the tt run, code 1 nearest 15 ps
SIZED = (29.05, 14.47, 10.23, 6.18, 3.01, 1.60, 0.85, 0.0)
FAST = {"t_rise": 90.4}


def codes(lsbs):
    return {code: {"lsb": lsb} for code, lsb in enumerate(lsbs)}


def sizing_log(lsbs=SIZED, rise=90.4):
    lines = [f"result code {code} t_rise {90.4 + lsb:.3f} t_fall 126.0 lsb {lsb}" for code, lsb in enumerate(lsbs)]
    lines.append(f"result fast t_rise {rise} t_fall 126.0 second_rise 49.6 n1_fall 28.9 y_rise 51.8")
    lines.append("result hand c_load_ff 6.04 isat_ua 183.0 t_hand 29.7 i_mean_ua 112.2")
    return "\n".join(lines) + "\n"


def sizing_logs(**changed):
    logs = {corner: sizing_log() for corner in sizing.CORNERS}
    logs.update(changed)
    return logs


@pytest.mark.parametrize("lsb, inside", [(11.24, False), (11.25, True), (18.75, True), (18.76, False)])
def test_window_edges(lsb, inside):
    verdict = sizing.judge(codes((30.0, lsb, 0.5, 0.4, 0.3, 0.2, 0.1, 0.0)), FAST)
    assert (verdict.best, verdict.lsb) == (1, lsb)
    assert verdict.window is inside
    assert verdict.failures == (0 if inside else 1)


@pytest.mark.parametrize("span, narrow", [(9.99, True), (10.0, False)])
def test_span_limit(span, narrow):
    verdict = sizing.judge(codes((span, 15.0, 8.0, 6.0, 4.0, 2.0, 1.0, 0.0)), FAST)
    assert verdict.span == span
    assert verdict.narrow is narrow
    assert verdict.failures == narrow


@pytest.mark.parametrize("rise, slow", [(150.0, False), (150.01, True)])
def test_rise_limit(rise, slow):
    verdict = sizing.judge(codes(SIZED), {"t_rise": rise})
    assert verdict.slow is slow
    assert verdict.failures == slow


@pytest.mark.parametrize("second, third, best", [(14.0, 16.5, 2), (16.5, 14.0, 3)])
def test_nearest_code_either_order(second, third, best):
    verdict = sizing.judge(codes((40.0, 30.0, second, third, 3.0, 2.0, 1.0, 0.0)), FAST)
    assert (verdict.best, verdict.lsb) == (best, 14.0)


def test_every_limit_counts():
    verdict = sizing.judge(codes((9.0, 8.0, 7.0, 6.0, 5.0, 4.0, 3.0, 0.0)), {"t_rise": 151.0})
    assert verdict.failures == 3


def resized(parameter, value):
    text, count = re.subn(rf"\b{parameter}=[0-9.]+", f"{parameter}={value}", SIZING_DECK)
    assert count == 1
    return text


def test_deck_sizes_meet_layout_limits():
    # the deck already holds every bound: w 0.42, 0.65 and 1.00, l 0.15 and 1.00
    assert sizing.layout_errors(SIZING_DECK) == []


@pytest.mark.parametrize("parameter, value, error", [
    ("w_mn2", "0.66", "mn2 w=0.66 outside 0.42 to 0.65"),
    ("w_mn2", "0.41", "mn2 w=0.41 outside 0.42 to 0.65"),
    ("w_mp2", "1.01", "mp2 w=1.01 outside 0.42 to 1.0"),
    ("w_mp1", "0.41", "mp1 w=0.41 outside 0.42 to 1.0"),
    ("l_mn2", "0.14", "mn2 l=0.14 outside 0.15 to 1.0 in 0.01 steps"),
    ("l_mt0", "1.01", "mt0 l=1.01 outside 0.15 to 1.0 in 0.01 steps"),
    ("l_mt1", "0.525", "mt1 l=0.525 outside 0.15 to 1.0 in 0.01 steps"),
    ("w_mt2", "0.64", "mn1, mb, mt0, mt1 and mt2 differ in width"),
])
def test_layout_limit_just_past(parameter, value, error):
    assert sizing.layout_errors(resized(parameter, value)) == [error]


def test_layout_size_missing_raises():
    with pytest.raises(KeyError):
        sizing.layout_errors(SIZING_DECK.replace("l_mn2=0.15", ""))


def test_parse_reads_a_log():
    parsed = sizing.parse(sizing_log())
    assert parsed is not None
    found, fast, hand = parsed
    assert [found[code]["lsb"] for code in range(8)] == list(SIZED)
    assert fast["y_rise"] == 51.8 and hand["t_hand"] == 29.7


@pytest.mark.parametrize("drop", ["result code 7 ", "result fast ", "result hand "])
def test_parse_incomplete_log_is_none(drop):
    log = "".join(line for line in sizing_log().splitlines(keepends=True) if not line.startswith(drop))
    assert sizing.parse(log) is None


@pytest.mark.parametrize("old, new", [("lsb 14.47", "lsb nan"), ("t_rise", "t_rise nan t_unused")])
def test_parse_failed_measure_is_none(old, new):
    log = sizing_log()
    assert old in log
    assert sizing.parse(log.replace(old, new, 1)) is None


@pytest.mark.parametrize("log", ["result\n", "result code seven lsb 1.0\n", sizing_log().replace("lsb 14.47", "lsb 14.4.7")])
def test_parse_garbled_log_raises(log):
    with pytest.raises((IndexError, ValueError)):
        sizing.parse(log)


@pytest.mark.parametrize("returncode, log", [(0, ""), (1, sizing_log())])
def test_failed_corner_exits(returncode, log):
    with pytest.raises(SystemExit, match="ngspice failed at tt_025C_1v80"):
        sizing.corner_results("tt_025C_1v80", returncode, log)


def test_sizing_passes(tmp_path):
    result = bench(tmp_path, "delay_sizing.py", sizing_logs())
    assert result.returncode == 0, result.stderr
    assert "tt_025C_1v80: nearest code 1 at 14.47 ps (inside 11.25 to 18.75 ps), span 29.05 ps (ok 10 ps)" in result.stdout
    assert sorted(path.name for path in (tmp_path / "build" / "delay_sizing").glob("*.log")) == [
        "ff_n40C_1v95.log", "ss_100C_1v60.log", "tt_025C_1v80.log"]


@pytest.mark.parametrize("corner, returncode", [("tt_025C_1v80", 1), ("ss_100C_1v60", 1), ("ff_n40C_1v95", 0)])
def test_sizing_holds_only_binding_corners(tmp_path, corner, returncode):
    result = bench(tmp_path, "delay_sizing.py", sizing_logs(**{corner: sizing_log(rise=150.01)}))
    assert result.returncode == returncode, result.stdout + result.stderr
    assert f"{corner}: nearest code" in result.stdout


def truncations():
    log = sizing_log()
    starts = [match.start() for match in re.finditer("^", log, re.M)][:-1]
    ends = starts[1:] + [len(log)]
    return [log[:(start + end) // 2] for start, end in zip(starts, ends)] + [log[:ends[-2]]]


@pytest.mark.parametrize("log", truncations())
def test_sizing_fails_on_truncated_log(tmp_path, log):
    result = bench(tmp_path, "delay_sizing.py", sizing_logs(tt_025C_1v80=log))
    assert result.returncode == 1, result.stdout
    assert "ff_n40C_1v95: nearest code" not in result.stdout


@pytest.mark.parametrize("log, message", [
    (sizing_log().replace("lsb 14.47", "lsb 14.4.7"), "ValueError"),
    ("", "ngspice failed at tt_025C_1v80"),
])
def test_sizing_fails_on_garbled_log(tmp_path, log, message):
    result = bench(tmp_path, "delay_sizing.py", sizing_logs(tt_025C_1v80=log))
    assert result.returncode == 1, result.stdout
    assert message in result.stderr
    assert "nearest code" not in result.stdout


def test_sizing_fails_when_ngspice_fails(tmp_path):
    result = bench(tmp_path, "delay_sizing.py", sizing_logs(), statuses={"ss_100C_1v60": 1})
    assert result.returncode == 1
    assert "ngspice failed at ss_100C_1v60" in result.stderr


# stage mismatch

STAGES = ("xfast_driver", "xfast", "xfast_load", "xslow_driver", "xslow", "xslow_load")
DEVICES = ("xmn1", "xmb", "xmt0", "xmt1", "xmt2", "xmn2", "xmp1", "xmp2")


def mismatch_log(samples=6, wide=False):
    lines = []
    for sample in range(samples):
        fast = 100.0 + 0.1 * sample
        step = (30.0 if sample % 2 else 4.0) if wide else (15.2 if sample % 2 else 14.8)
        lines.append(f"result sample {sample} seed {sample + 1} fast {fast:.3f} slow {fast + step:.3f}")
        for stage in ("xfast", "xslow"):
            for number, device in enumerate(DEVICES):
                lines.append(f"vth sample {sample} {stage}.{device} {0.001 * (sample - samples / 2) * (number + 1):.6f}")
    lines.append("result nominal fast 100.0 slow 115.0")
    for stage in STAGES:
        for number, device in enumerate(DEVICES):
            for delta in (0.01, -0.01):
                slow = 100.0 + delta * (number + 1) * 20
                lines.append(f"result shift {stage}.{device} {delta} fast 100.0 slow {slow:.3f}")
    lines.append("Total elapsed time (seconds) = 90.0")
    return "\n".join(lines) + "\n"


def mismatch_logs(text):
    return {corner: text for corner in mismatch.CORNERS}


@pytest.mark.parametrize("steps, dnl, inl, fitted", [
    ((3.0, 1.6, 2.0, 2.2), 0.5, 0.5, 0.4),
    ((2.2, 2.0, 1.6, 3.0), 0.5, 0.4, 0.4),
    ((2.2, 0.6, 2.0, 2.4), 0.7, 0.6, 0.4),
    ((2.4, 2.0, 0.6, 2.2), 0.7, 0.5, 0.4),
])
def test_array_errors_by_hand(steps, dnl, inl, fitted):
    # LSB 2 ps, so the errors are step / 2 - 1 and the endpoint line runs from 0 to their sum
    assert mismatch.array_errors(steps, 2.0) == pytest.approx((dnl, inl, fitted))


def test_summary_by_hand():
    values = [0.1 * index for index in range(1, 11)]
    assert mismatch.summary(values, 0.5) == pytest.approx((0.55, 0.99, 0.5))


@pytest.mark.parametrize("values, share", [
    ([0.5, 0.5], 0.0),
    ([0.5, 0.5000001], 0.5),
    ([0.5000001, 0.4999999], 0.5),
    ([0.5000001, 0.5000001], 1.0),
])
def test_summary_counts_only_values_over_limit(values, share):
    assert mismatch.summary(values, 0.5)[2] == share


def goal(nominal=15.0, dnl=0.0, fitted=0.0):
    return [passed for passed, _ in mismatch.goal_checks({"nominal": nominal, "dnl": (0.1, 0.2, dnl),
                                                          "fitted": (0.1, 0.2, fitted)})]


@pytest.mark.parametrize("changes, passes", [
    ({}, [True, True, True]),
    ({"nominal": 11.25}, [True, True, True]),
    ({"nominal": 11.24}, [False, True, True]),
    ({"nominal": 18.75}, [True, True, True]),
    ({"nominal": 18.76}, [False, True, True]),
    ({"dnl": 500 / 10000}, [True, True, True]),
    ({"dnl": 501 / 10000}, [True, False, True]),
    ({"fitted": 500 / 10000}, [True, True, True]),
    ({"fitted": 501 / 10000}, [True, True, False]),
])
def test_goal_checks_at_and_past_limits(changes, passes):
    assert goal(**changes) == passes


def test_goal_check_messages():
    messages = [message for _, message in mismatch.goal_checks({"nominal": 15.0, "dnl": (0, 0, 0.0501),
                                                                 "fitted": (0, 0, 0.05)})]
    assert messages == ["nominal step 15.00 ps, window 11.25 to 18.75 ps",
                        "DNL > 0.5 LSB in 5.0% of lines, limit 5%",
                        "endpoint INL > 1.0 LSB in 5.0% of lines, limit 5%"]


@pytest.mark.parametrize("width, length, factor", [
    # (0.064 / 0.15 + 0.992) (0.245 / 0.52 + 0.965) (0.056 / 0.078 + 0.999) = 1.4187 x 1.4362 x 1.7169
    (0.52, 0.15, 3.498),
    # swapped: 1.1151 x 2.5983 x 1.7169
    (0.15, 0.52, 4.975),
])
def test_nfet_factor_by_hand(width, length, factor):
    assert mismatch.nfet_factor(width, length) == pytest.approx(factor, abs=5e-4)


def test_parse_reads_a_complete_log():
    parsed = mismatch.parse(mismatch_log())
    assert mismatch.complete(parsed, 6)
    samples, thresholds, nominal, shifts, elapsed = parsed
    assert samples[1] == (2, 100.1, 115.3)
    assert nominal == (100.0, 115.0) and elapsed == 90.0
    assert shifts["xslow.xmt0"] == pytest.approx({0.01: 0.6, -0.01: -0.6})


@pytest.mark.parametrize("old, new", [
    ("result sample 3 seed 4 fast 100.300", "result sample 3 seed 4 fast 100.3.00"),
    ("result nominal fast 100.0 slow 115.0", "result nominal fast 100.0 slow"),
    ("vth sample 0 xfast.xmn1 -0.003000", "vth sample 0 xfast.xmn1"),
    ("Total elapsed time (seconds) = 90.0", "Total elapsed time (seconds) ="),
])
def test_parse_garbled_log_is_none(old, new):
    log = mismatch_log()
    assert old in log
    assert mismatch.parse(log.replace(old, new)) is None


@pytest.mark.parametrize("drop", [
    "result sample 5 ", "vth sample 5 xslow.xmp2 ", "result nominal ", "result shift xslow_load.xmp2 -0.01 ", "Total ",
])
def test_log_missing_a_line_is_incomplete(drop):
    log = "".join(line for line in mismatch_log().splitlines(keepends=True) if not line.startswith(drop))
    assert not mismatch.complete(mismatch.parse(log), 6)


def test_log_with_other_sample_count_is_incomplete():
    assert not mismatch.complete(mismatch.parse(mismatch_log()), 7)


def test_mismatch_passes(tmp_path):
    result = bench(tmp_path, "stage_mismatch.py", mismatch_logs(mismatch_log()), "--samples", "6")
    assert result.returncode == 0, result.stderr
    assert result.stdout.count(": pass, ") == 6


def test_mismatch_fails_on_wide_steps(tmp_path):
    result = bench(tmp_path, "stage_mismatch.py", mismatch_logs(mismatch_log(wide=True)), "--samples", "6")
    assert result.returncode == 1, result.stderr
    assert "tt_025C_1v80: FAIL, DNL > 0.5 LSB" in result.stdout


@pytest.mark.parametrize("log", [
    mismatch_log().replace("fast 100.300", "fast 100.3.00"),
    mismatch_log()[:len(mismatch_log()) // 2],
    mismatch_log()[:-1 - len("Total elapsed time (seconds) = 90.0")],
    "",
])
def test_mismatch_fails_on_garbled_or_truncated_log(tmp_path, log):
    logs = mismatch_logs(mismatch_log())
    logs["ss_100C_1v60"] = log
    result = bench(tmp_path, "stage_mismatch.py", logs, "--samples", "6")
    assert result.returncode == 1
    assert "left results out for ss_100C_1v60" in result.stderr
