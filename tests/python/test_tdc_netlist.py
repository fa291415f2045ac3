import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "flow" / "tdc_netlist.py"
spec = importlib.util.spec_from_file_location("tdc_netlist", SCRIPT)
tdc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tdc)


def parse(text):
    """instance -> (cell, {pin: net}) from the written Verilog, read apart from the generator."""
    found = {}
    for cell, name, body in re.findall(r"^\s*(\w+)\s+(\w+)\s*\(([^;]*)\);", text, re.M):
        if cell == "module":
            continue
        assert name not in found, f"{name} twice"
        found[name] = (cell, dict(re.findall(r"\.(\w+)\((\w+)\)", body)))
    return found


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    out = tmp_path_factory.mktemp("tdc") / "tdc16_ans.v"
    run = subprocess.run([sys.executable, str(SCRIPT), "tdc16_ans", "--output", str(out)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return parse(out.read_text())


def driver(netlist, net):
    drivers = [(name, pin) for name, (cell, pins) in netlist.items() for pin, value in pins.items()
               if value == net and pin in ("Y", "Q", "X", "HI", "LO")]
    assert len(drivers) == 1, f"{net} has drivers {drivers}"
    return drivers[0]


def test_counts_and_masters(netlist):
    cells = [cell for cell, _ in netlist.values()]
    assert cells.count("ans_trimdelay_1") == 18
    assert cells.count("ans_delay_1") == 18
    assert cells.count("sky130_fd_sc_hd__dfxtp_1") == 18
    assert cells.count("sky130_fd_sc_hd__maj3_1") == 18
    assert cells.count("sky130_fd_sc_hd__conb_1") == 1
    assert len(cells) == 73


@pytest.mark.parametrize("master, start", [("ans_trimdelay_1", "START"), ("ans_delay_1", "STOP")])
def test_each_line_runs_in_slice_order(netlist, master, start):
    net = start
    for k in range(18):
        stages = [name for name, (cell, pins) in netlist.items() if cell == master and pins["A"] == net]
        assert stages == [f"slice{k}_{'slow' if master == 'ans_trimdelay_1' else 'fast'}"]
        net = netlist[stages[0]][1]["Y"]
    # the last tap loads only its sampler
    assert [name for name, (_, pins) in netlist.items() if net in pins.values()] == [stages[0], "slice17_sampler"]


def test_trim_inputs_reach_every_slow_stage(netlist):
    for k in range(18):
        pins = netlist[f"slice{k}_slow"][1]
        assert (pins["T0"], pins["T1"], pins["T2"]) == ("TRIM0", "TRIM1", "TRIM2")


def test_each_sampler_takes_its_own_slice_taps(netlist):
    for k in range(18):
        cell, pins = netlist[f"slice{k}_sampler"]
        assert driver(netlist, pins["D"]) == (f"slice{k}_slow", "Y")
        assert driver(netlist, pins["CLK"]) == (f"slice{k}_fast", "Y")


def test_each_corrector_takes_three_neighbouring_samplers(netlist):
    for k in range(18):
        cell, pins = netlist[f"slice{k}_corrector"]
        inputs = [pins["A"], pins["B"], pins["C"]]
        expected = [f"slice{j}_sampler" for j in (k - 1, k, k + 1)]
        for net, source in zip(inputs, expected):
            if 0 <= int(source[5:-8]) < 18:
                assert driver(netlist, net) == (source, "Q")
        if 1 <= k <= 16:
            assert pins["X"] == f"Q{k}"


def test_end_slices_are_tied_off(netlist):
    assert driver(netlist, netlist["slice0_corrector"][1]["A"]) == ("tie", "HI")
    assert driver(netlist, netlist["slice17_corrector"][1]["C"]) == ("tie", "LO")
    outputs = {pins["X"] for name, (_, pins) in netlist.items() if name.endswith("_corrector")}
    assert {f"Q{k}" for k in range(1, 17)} <= outputs
    assert "Q0" not in outputs and "Q17" not in outputs


def test_unknown_design_fails(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), "nokit_tdc", "--output", str(tmp_path / "x.v")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert not (tmp_path / "x.v").exists()


def test_a_map_missing_a_role_or_a_pin_fails(monkeypatch):
    partial = dict(tdc.DESIGNS["tdc16_ans"])
    del partial["corrector"]
    monkeypatch.setitem(tdc.DESIGNS, "partial", partial)
    with pytest.raises(ValueError, match="corrector"):
        tdc.instances("partial")
    short = dict(tdc.DESIGNS["tdc16_ans"])
    short["sampler"] = ("sky130_fd_sc_hd__dfxtp_1", {"D": "D", "Q": "Q"})
    monkeypatch.setitem(tdc.DESIGNS, "short", short)
    with pytest.raises(ValueError, match="sampler"):
        tdc.instances("short")
