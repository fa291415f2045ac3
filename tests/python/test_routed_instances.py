import importlib.util
import stat
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "check" / "routed_instances.py"
spec = importlib.util.spec_from_file_location("routed_instances", SCRIPT)
check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check)

NETLIST = """// two cells
module pair (A, Y);
  input A;
  output Y;
  wire n;
  ans_delay_1 first (.A(A), .Y(n));
  ans_trimdelay_1 second (.A(n), .T0(A), .T1(A), .T2(A), .Y(Y));
endmodule
"""
ASIDE = ["ans_tap_1", "sky130_fd_sc_hd__fill_*"]


def write(tmp_path, text, name="pair.v"):
    path = tmp_path / name
    path.write_text(text)
    return path


def fake_openroad(tmp_path, lines, code=0):
    """A stand-in for openroad that prints the given dump lines."""
    path = tmp_path / "openroad"
    body = "\n".join(f"echo '{line}'" for line in lines)
    path.write_text(f"#!/bin/sh\n{body}\nexit {code}\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


def test_netlist_instances_are_read(tmp_path):
    assert check.netlist_instances(write(tmp_path, NETLIST)) == {"first": "ans_delay_1", "second": "ans_trimdelay_1"}


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace("ans_delay_1 first (.A(A), .Y(n));", "ans_delay_1 first .A(A);"), "cannot read"),
    (NETLIST + NETLIST.replace("module pair", "module other"), "2 modules"),
    (NETLIST.replace("second", "first"), "twice"),
    ("module empty (A);\n  input A;\nendmodule\n", "no instances"),
])
def test_garbled_netlists_fail(tmp_path, text, message):
    with pytest.raises(check.CheckError, match=message):
        check.netlist_instances(write(tmp_path, text))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(check.CheckError, match="no netlist"):
        check.netlist_instances(tmp_path / "none.v")


def test_exact_match_with_taps_and_fill_aside():
    netlist = {"first": "ans_delay_1", "second": "ans_trimdelay_1"}
    routed = {**netlist, "TAP_1": "ans_tap_1", "FILLER_0": "sky130_fd_sc_hd__fill_2"}
    assert check.compare(netlist, routed, ASIDE) == []


def test_missing_added_and_swapped_are_each_reported():
    netlist = {"first": "ans_delay_1", "second": "ans_trimdelay_1"}
    assert check.compare(netlist, {"first": "ans_delay_1"}, ASIDE) == [
        "missing: second (ans_trimdelay_1) is in the netlist and not in the routed block"]
    assert check.compare(netlist, {**netlist, "rebuffer1": "sky130_fd_sc_hd__buf_4"}, ASIDE) == [
        "added: rebuffer1 (sky130_fd_sc_hd__buf_4) is in the routed block and not in the netlist"]
    # both orders of a swap
    assert check.compare(netlist, {"first": "ans_trimdelay_1", "second": "ans_trimdelay_1"}, ASIDE) == [
        "swapped: first is ans_trimdelay_1 in the routed block and ans_delay_1 in the netlist"]
    assert check.compare(netlist, {"first": "ans_delay_1", "second": "ans_delay_1"}, ASIDE) == [
        "swapped: second is ans_delay_1 in the routed block and ans_trimdelay_1 in the netlist"]


def test_a_netlist_instance_whose_master_is_a_tap_is_not_set_aside():
    # taps are set aside only where the netlist does not name them
    assert check.compare({"t": "ans_tap_1"}, {}, ASIDE) == ["missing: t (ans_tap_1) is in the netlist and not in the routed block"]


def test_dump_is_read(tmp_path):
    odb = write(tmp_path, "", "block.odb")
    tool = fake_openroad(tmp_path, ["instance first ans_delay_1", "instance TAP_0 ans_tap_1", "end 2"])
    assert check.routed_instances(odb, tool) == {"first": "ans_delay_1", "TAP_0": "ans_tap_1"}


@pytest.mark.parametrize("lines, code, message", [
    (["instance first ans_delay_1"], 0, "count line"),
    (["instance first ans_delay_1", "end 2"], 0, "count line"),
    (["instance first ans_delay_1", "end 1"], 1, "failed"),
])
def test_a_short_or_failed_dump_fails(tmp_path, lines, code, message):
    odb = write(tmp_path, "", "block.odb")
    with pytest.raises(check.CheckError, match=message):
        check.routed_instances(odb, fake_openroad(tmp_path, lines, code))


def test_missing_database_or_tool_fails(tmp_path):
    with pytest.raises(check.CheckError, match="no routed database"):
        check.routed_instances(tmp_path / "none.odb")
    odb = write(tmp_path, "", "block.odb")
    with pytest.raises(check.CheckError, match="cannot run"):
        check.routed_instances(odb, str(tmp_path / "no_openroad"))


def test_command_line_fails_on_a_missing_instance(tmp_path):
    odb = write(tmp_path, "", "block.odb")
    tool = fake_openroad(tmp_path, ["instance first ans_delay_1", "end 1"])
    run = subprocess.run([sys.executable, str(SCRIPT), "--odb", str(odb), "--netlist", str(write(tmp_path, NETLIST)),
                          "--openroad", tool, *sum((["--aside", a] for a in ASIDE), [])],
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stdout.startswith("FAIL: missing: second ")
