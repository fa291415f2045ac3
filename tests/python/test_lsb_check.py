import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("lsb_check", ROOT / "benches" / "lsb_check.py")
check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check)

# currents that make C V / 2 I give exactly 5 ps between codes 2 and 3 at 1 fF and 1.8 V, so 0.6 fF gives 0.6 of it
LSBS = [40.0, 22.0, 16.0, 11.0, 6.0, 3.0, 1.5, 0.0]
FIRST = 100e-6
SECOND = 1 / (1 / FIRST - 5e-12 / (1e-15 * 1.8 / 2))


def ratio_check(lsbs=LSBS, currents=(FIRST, SECOND), capacitance=0.6e-15, fall=1.0):
    return check.judge(lsbs, list(currents), capacitance, 1.8, fall)


def test_hand_estimate_by_hand():
    code, checks = ratio_check()
    assert code == 2
    assert checks[0][0]
    assert "ratio 0.60" in checks[0][1]


@pytest.mark.parametrize("scale, passes", [(0.449, False), (0.451, True), (0.849, True), (0.851, False)])
def test_ratio_band_just_past_each_end(scale, passes):
    assert ratio_check(capacitance=1e-15 * scale)[1][0][0] is passes


@pytest.mark.parametrize("planted", [
    {"currents": (FIRST * 2, SECOND * 2)},
    {"currents": (FIRST / 2, SECOND / 2)},
    {"capacitance": 1.2e-15},
])
def test_planted_factor_of_two_fails(planted):
    assert not ratio_check(**planted)[1][0][0]


@pytest.mark.parametrize("fall, passes", [(4.01, False), (3.99, True), (-3.99, True), (-4.01, False), (0.0, True)])
def test_edge_ratio_just_past_its_limit(fall, passes):
    assert ratio_check(fall=fall)[1][1][0] is passes


def test_nearest_code_either_order():
    assert ratio_check(lsbs=[40.0, 22.0, 14.0, 16.1, 6.0, 3.0, 1.5, 0.0])[0] == 2
    assert ratio_check(lsbs=[40.0, 22.0, 16.1, 14.0, 6.0, 3.0, 1.5, 0.0])[0] == 3


@pytest.mark.parametrize("line", ["lsb_code2_ps = nan", "lsb_code2_ps = 1.2.3", "node_current = inf"])
def test_garbled_figure_fails(line):
    with pytest.raises(SystemExit, match="not a number"):
        check.figures(line + "\n", "run.log")


def test_missing_figure_fails():
    with pytest.raises(SystemExit, match="lsb_code7_ps missing"):
        check.need(check.figures("lsb_code0_ps = 3\n", "run.log"), ["lsb_code0_ps", "lsb_code7_ps"], "the transient")


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SystemExit, match="run signoff extract first"):
        check.header(check.corner("tt_025C_1v80"), tmp_path)


def test_deck_edits_apply_once(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    for cell in check.CELLS:
        (tmp_path / f"{cell}.spice").write_text("")
    text = check.transient_deck(check.corner("ss_100C_1v60"), tmp_path)
    assert "1.2n {vdd} 1.22n 0" in text and "fall_trim_ps" in text and ".param vdd=1.6" in text


def test_corner_from_its_name():
    assert check.corner("ff_n40C_1v95") == {"name": "ff_n40C_1v95", "process": "ff", "temp": -40, "vdd": 1.95}
    assert check.corner("ss_100C_1v60")["vdd"] == 1.6


def test_corner_name_garbled_fails():
    with pytest.raises(SystemExit, match="does not give one"):
        check.corner("nokit_25C")
