import importlib.util
import json
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("kit_bench", ROOT / "check" / "kit_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

LEF = """VERSION 5.7 ;
MACRO sky130_fd_sc_hd__inv_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
END sky130_fd_sc_hd__inv_1
MACRO sky130_fd_sc_hd__nand3_1
  CLASS CORE ;
  SIZE 1.840 BY 2.720 ;
END sky130_fd_sc_hd__nand3_1
"""


def test_kit_widths_in_sites(tmp_path):
    lef = tmp_path / "kit.lef"
    lef.write_text(LEF)
    assert bench.kit_widths(lef) == {"sky130_fd_sc_hd__inv_1": 3, "sky130_fd_sc_hd__nand3_1": 4}


def test_the_kits_own_lef_gives_the_known_widths():
    lef = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
    widths = bench.kit_widths(lef)
    assert (widths["sky130_fd_sc_hd__o21ai_0"], widths["sky130_fd_sc_hd__dfxtp_1"]) == (4, 16)


@pytest.mark.parametrize("text, message", [(LEF.replace("1.380", "1.400"), "not a whole number"),
                                           ("VERSION 5.7 ;\n", "no macro")])
def test_odd_or_empty_lef_fails(tmp_path, text, message):
    lef = tmp_path / "kit.lef"
    lef.write_text(text)
    with pytest.raises(bench.BenchError, match=message):
        bench.kit_widths(lef)
    with pytest.raises(bench.BenchError, match="no kit LEF"):
        bench.kit_widths(tmp_path / "none.lef")


def report(tmp_path, checks):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": checks}))
    return path


def test_verdict_per_cell_takes_the_first_item_that_did_not_pass(tmp_path):
    path = report(tmp_path, {"drc": {"items": [
        {"name": "a", "status": "pass", "text": "no violation"},
        {"name": "b/poly.4", "status": "fail", "text": "1 of poly.4"},
        {"name": "b", "status": "pass", "text": "no violation"}]}})
    found = bench.read_report(path, ["drc"])
    assert bench.verdicts(found, path, ["a", "b"], ["drc"]) == {"a": {"drc": "pass"}, "b": {"drc": "fail: 1 of poly.4"}}


def test_a_cell_that_no_item_judges_fails(tmp_path):
    path = report(tmp_path, {"drc": {"items": [{"name": "a", "status": "pass"}]}})
    found = bench.read_report(path, ["drc"])
    with pytest.raises(bench.BenchError, match="judged no item of b"):
        bench.verdicts(found, path, ["a", "b"], ["drc"])


def test_missing_check_or_report_fails(tmp_path):
    path = report(tmp_path, {"drc": {"items": []}})
    with pytest.raises(bench.BenchError, match="no items of check lvs"):
        bench.read_report(path, ["drc", "lvs"])
    with pytest.raises(bench.BenchError, match="no sign-off report"):
        bench.read_report(tmp_path / "none.json", ["drc"])
