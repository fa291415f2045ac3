import hashlib
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("mismatch_budget", ROOT / "benches" / "mismatch_budget.py")
budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(budget)


class Spice:
    """Stands in for ngspice: Q turns to 1 where the skew passes edge, and the pins see constant - skew."""

    def __init__(self, edge, constant=40.0, lines=None):
        self.edge, self.constant, self.lines = edge, constant, lines
        self.vdd, self.state, self.runs = 1.8, None, 0
        self.log = type("log", (), {"name": "stand-in.log"})

    def run(self, commands):
        self.runs += 1
        if self.lines is not None:
            return self.lines
        wave = next(command for command in commands if command.startswith("alter @vstop[pwl]"))
        skew = float(re.findall(r"([-0-9.]+)p", wave)[-2]) - budget.START * 1000
        q = 1.8 if skew > self.edge else 0.0
        t_clk = 1e-9 + skew * 1e-12
        t_d = t_clk + (self.constant - skew) * 1e-12
        return [f"result {t_d} {t_clk} 1.1e-10 1.0e-10 {q} 0.9 1e-15 2e-15 3e-15 4e-15\n"]


# bisection

@pytest.mark.parametrize("edge", [25.3, -12.71])
def test_threshold_by_hand(edge):
    point = budget.threshold(Spice(edge), 1, 0.0)
    assert abs(point["skew"] - edge) <= budget.RESOLUTION
    assert abs(point["offset"] - (40.0 - edge)) <= budget.RESOLUTION
    assert point["slow"] - point["fast"] == pytest.approx(10.0)


@pytest.mark.parametrize("edge", [budget.BRACKET * 2.5, -budget.BRACKET * 6.5])
def test_threshold_moves_its_window(edge):
    point = budget.threshold(Spice(edge), 1, 0.0)
    assert abs(point["skew"] - edge) <= budget.RESOLUTION


@pytest.mark.parametrize("edge", [budget.BRACKET * 7.5, -budget.BRACKET * 7.5])
def test_threshold_beyond_every_window_fails(edge):
    with pytest.raises(RuntimeError, match="does not turn"):
        budget.threshold(Spice(edge), 1, 0.0)


def test_threshold_just_inside_the_last_window():
    point = budget.threshold(Spice(budget.BRACKET * 7 - 0.5), 1, 0.0)
    assert abs(point["skew"] - (budget.BRACKET * 7 - 0.5)) <= budget.RESOLUTION


def test_inverted_sampler_fails():
    spice = Spice(0.0)
    run = spice.run
    spice.run = lambda commands: [line.replace(" 1.8 0.9", " 9.9 0.9").replace(" 0.0 0.9", " 1.8 0.9")
                                  .replace(" 9.9 0.9", " 0.0 0.9") for line in run(commands)]
    with pytest.raises(RuntimeError, match="Q is 1 at"):
        budget.threshold(spice, 1, 0.0)


def test_bisection_stops_at_the_resolution():
    spice = Spice(3.0)
    budget.threshold(spice, 1, 0.0)
    # two ends, then halvings of the 60 ps bracket down to the resolution
    halvings = 0
    width = 2 * budget.BRACKET
    while width > budget.RESOLUTION:
        width /= 2
        halvings += 1
    assert spice.runs == 2 + halvings


# measurement results

@pytest.mark.parametrize("line", [
    "result 1e-9 nan 1e-10 1e-10 0 0.9 1 1 1 1\n",
    "result 1e-9 1e-9 1e-10\n",
    "Error: &t_clk: no such variable.\n",
])
def test_garbled_result_fails(line):
    with pytest.raises(RuntimeError, match="no result"):
        budget.transient(Spice(0.0, lines=[line]), 1, 0.0)


def test_missing_result_fails():
    with pytest.raises(RuntimeError, match="no result"):
        budget.transient(Spice(0.0, lines=[]), 1, 0.0)


def test_input_charge_in_femtofarads():
    point = budget.transient(Spice(0.0), 1, 5.0)
    assert point["loads"]["d_pin"] == pytest.approx(1e-15 / 1.8 * 1e15)
    assert point["loads"]["clk_stage"] == pytest.approx(4e-15 / 1.8 * 1e15)
    assert point["q"]


# decks and groups

def test_stage_fingers_are_one_instance_each():
    text = budget.stage_subckt("ans_delay_1")
    assert re.search(r"^xmp2 Y n1 VPWR VPB pfet width=0.57 length=0.15 fingers=7$", text, re.M)
    assert re.search(r"^xmp1 n1 A VPWR VPB pfet width=0.56 length=0.15 fingers=3$", text, re.M)
    assert re.search(r"^xmb x VPWR VGND VNB nfet width=0.65 length=0.5 fingers=2$", text, re.M)
    assert "T0" not in text
    assert "xmt0 x T0 VGND" in budget.stage_subckt("ans_trimdelay_1")


def test_stage_pfets_are_regular_vt(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    assert budget.MODELS == {"nfet": "nfet_01v8", "pfet": "pfet_01v8"}
    deck = budget.deck(budget.corners()["tt_025C_1v80"], "tgff", 3, 2)
    assert "pfet_01v8_hvt" not in deck
    assert "sky130_fd_pr__pfet_01v8 w={width} l={length}" in deck


SCHEMATIC = """* test stage
.subckt stage A VGND VNB VPB VPWR Y
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.50 l=0.15
{second}
XMB Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
"""


@pytest.mark.parametrize("second, message", [
    ("XMPC Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.50 l=0.15", "not lettered"),
    ("XMPB Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15", "differ in size"),
    ("XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.50 l=0.15", "differ in size or nets"),
    ("XMPB Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.50 l=0.15", "not a device of"),
])
def test_bad_schematic_fails(tmp_path, second, message):
    path = tmp_path / "stage.spice"
    path.write_text(SCHEMATIC.format(second=second))
    with pytest.raises(ValueError, match=message):
        budget.read_stage("stage", path)


def test_schematic_fingers_gathered(tmp_path):
    path = tmp_path / "stage.spice"
    path.write_text(SCHEMATIC.format(second="XMPB Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.50 l=0.15"))
    stage = budget.read_stage("stage", path)
    assert stage.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert stage.devices == [("mp", "pfet", 2, 0.5, 0.15, "Y", "A", "VPWR"),
                             ("mb", "nfet", 1, 0.42, 0.15, "Y", "A", "VGND")]


def test_groups_cover_every_sampler_device():
    for sampler in ("tgff", "saff", "arbiter", "arbinv"):
        groups = budget.device_groups(sampler, 1)
        own = [path for name, paths in groups.items() if name.startswith("sampler,") for path in paths]
        assert len(own) == len(groups["sampler of the tap before"])
        assert len(set(own)) == len(own)


def test_device_without_type_fails():
    text = ".subckt broken CLK D Q VGND VNB VPB VPWR\nxa a D VGND VNB resistor\n.ends\n"
    with pytest.raises(ValueError, match="no transistor type"):
        budget.subckt_devices(text, "broken")


def test_empty_sampler_fails():
    with pytest.raises(ValueError, match="no transistors"):
        budget.subckt_devices(".subckt empty CLK D Q VGND VNB VPB VPWR\n.ends\n", "empty")


@pytest.mark.parametrize("cell", ["ans_delay_1", "ans_trimdelay_1"])
def test_bench_stage_matches_the_drawn_schematic(cell):
    text = budget.stage_subckt(cell)
    bench = sorted(line.split()[1:] for line in text.splitlines() if line.startswith("x"))
    bench = sorted(fields[:-1] for fields in bench for _ in range(int(fields[-1].removeprefix("fingers="))))
    drawn = []
    for line in (ROOT / f"cells/{cell}/{cell}.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("X"):
            kind = {f"sky130_fd_pr__{model}": kind for kind, model in budget.MODELS.items()}[fields[5]]
            size = dict(field.split("=") for field in fields[6:])
            drawn.append([*fields[1:5], kind, f"width={float(size['w'])}", f"length={float(size['l'])}"])
    assert bench == sorted(drawn)
    ports = next(line.split()[2:] for line in (ROOT / f"cells/{cell}/{cell}.spice").read_text().splitlines()
                 if line.startswith(".subckt"))
    assert text.splitlines()[0].split()[2:] == ports


def test_sizes_follow_the_scale():
    # 1.26 um of nfet in two fingers, 1.28 um of pfet in three (0.635 um at most)
    sizes = budget.device_sizes("tgff", 3)
    assert sizes["m.xsampler.xdi1.xm.msky130_fd_pr__nfet_01v8"] == ("nfet", 0.63, 0.15, 2)
    assert sizes["m.xsampler.xsf1.xm.msky130_fd_pr__nfet_01v8"] == ("nfet", 0.42, 0.15, 1)
    assert budget.device_sizes("tgffl", 2)["m.xsampler.xdi2.xm.msky130_fd_pr__pfet_01v8"][1:] == (0.425, 0.30, 3)


# common scale

@pytest.mark.parametrize("kind, total, fingers, width", [
    ("pfet", 0.635, 1, 0.635), ("pfet", 0.64, 1, 0.635), ("pfet", 0.84, 2, 0.42), ("pfet", 0.83, 1, 0.635),
    ("pfet", 1.28, 3, 0.425), ("pfet", 2.0, 4, 0.5), ("pfet", 4.0, 7, 0.57),
    ("nfet", 0.65, 1, 0.65), ("nfet", 0.655, 1, 0.65), ("nfet", 0.85, 2, 0.425), ("nfet", 1.3, 2, 0.65), ("nfet", 2.52, 4, 0.63),
])
def test_fingers_just_past_each_limit(kind, total, fingers, width):
    assert budget.fingers_of(kind, total) == (fingers, pytest.approx(width))


def test_drawn_stages_are_their_own_scale():
    scale = budget.drawn_common()
    assert budget.design(f"x{scale:g}")[0] == budget.STAGES


def test_common_scale_grows_both_stages_and_sampler():
    stages, common = budget.design("x2")
    assert common == 2
    drawn = budget.drawn_common()
    for cell in budget.STAGE_CELLS:
        for before, after in zip(budget.STAGES[cell].devices, stages[cell].devices):
            assert after[2] * after[3] == pytest.approx(before[2] * before[3] * 2 / drawn, abs=after[2] * budget.GRID)
            assert after[3] <= budget.FINGER_LIMIT[after[1]]
            assert after[4:] == before[4:]
    one = budget.device_sizes("tgff", 3, 1)
    two = budget.device_sizes("tgff", 3, 2)
    total = lambda sizes, name: sum(width * fingers for path, (_, width, _, fingers) in sizes.items()
                                    if f".{name}." in path)
    assert total(two, "xmi2") == pytest.approx(2 * total(one, "xmi2"), abs=7 * budget.GRID)
    assert total(two, "xsf1") == pytest.approx(2 * 0.42)


def test_schematic_without_its_scale_fails(tmp_path):
    path = tmp_path / "stage.spice"
    path.write_text(SCHEMATIC.format(second=""))
    with pytest.raises(ValueError, match="drawn at scale N"):
        budget.drawn_scale("stage", path)


@pytest.mark.parametrize("item, message", [("mt0.l=", "is not"), ("mq.w=1.0", "is not"), ("mt0.x=1.0", "is not")])
def test_garbled_branch_change_fails(item, message):
    with pytest.raises(ValueError, match=message):
        budget.changed(budget.STAGES, item)


def test_branch_change_refingers():
    stages = budget.changed(budget.STAGES, "mt0.w=1.3,mt1.l=0.6")
    row = {device[0]: device for device in stages["ans_trimdelay_1"].devices}
    assert row["mt0"][2:5] == (2, 0.65, 1.0)
    assert row["mt1"][4] == 0.6


@pytest.mark.parametrize("loads, over", [((4.4, 4.6), ["clk_pin"]), ((4.6, 4.4), ["d_pin"]), ((4.5, 4.5), [])])
def test_load_budget_scales_with_the_stages(loads, over):
    result = {"common": 1.0, "loads": {"d_pin": loads[0], "clk_pin": loads[1]}}
    assert budget.over_budget(result) == over
    result = {"common": 2.0, "loads": {"d_pin": 2 * loads[0], "clk_pin": 2 * loads[1]}}
    assert budget.over_budget(result) == over


# netlist hashes

RESULT = {"corner": "tt_025C_1v80", "sampler": "tgff", "scale": 3, "common": 2, "code": 2, "lsb_ps": 15.8,
          "rows": [{"seed": 1, "step_error_ps": -0.5, "offset_ps": -38.0, "slow_ps": 120.0, "fast_ps": 104.7}]}


def deck_netlists(deck):
    """The files whose subcircuits the deck holds: the stage schematics and the sampler files."""
    names = {line.split()[1] for line in deck.splitlines() if line.startswith(".subckt")}
    paths = [budget.schematic(cell) for cell in budget.STAGE_CELLS if cell in names]
    paths += [budget.SAMPLERS / f"{name}.sp" for name in names if (budget.SAMPLERS / f"{name}.sp").is_file()]
    return {str(path.relative_to(ROOT)) for path in paths}


def test_hash_line_first_and_names_every_netlist(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    hashes = budget.netlist_hashes("tgff")
    path = tmp_path / "samples.csv"
    budget.write_samples(RESULT, path, budget.sample_header(RESULT, hashes, "run of a test"))
    first, second = path.read_text().splitlines()[:2]

    assert first.startswith("# sha256 ")
    named = dict(item.split() for item in first.removeprefix("# sha256 ").split(", "))
    assert set(named) == deck_netlists(budget.deck(budget.corners()["tt_025C_1v80"], "tgff", 3, 2))
    assert set(named) == {"cells/ans_trimdelay_1/ans_trimdelay_1.spice", "cells/ans_delay_1/ans_delay_1.spice",
                          "benches/samplers/hold.sp", "benches/samplers/tgff.sp"}
    for name, digest in named.items():
        assert digest == hashlib.sha256((ROOT / name).read_bytes()).hexdigest()
    assert second.startswith("# mismatch budget, corner tt_025C_1v80, sampler tgff at scale 3, "
                             "stages and sampler at common scale 2")


def test_changed_netlist_changes_its_hash(tmp_path, monkeypatch):
    for path in budget.netlists("tgff"):
        copy = tmp_path / path.relative_to(ROOT)
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.write_bytes(path.read_bytes())
    monkeypatch.setattr(budget, "ROOT", tmp_path)
    monkeypatch.setattr(budget, "CELLS", tmp_path / "cells")
    monkeypatch.setattr(budget, "SAMPLERS", tmp_path / "benches" / "samplers")
    before = budget.netlist_hashes("tgff")

    for name in before:
        path = tmp_path / name
        text = path.read_text()
        path.write_text(text.replace("w=0.42", "w=0.43", 1).replace("width=0.42", "width=0.43", 1))
        after = budget.netlist_hashes("tgff")
        assert after[name] != before[name]
        assert all(after[other] == before[other] for other in before if other != name)
        path.write_text(text)
    assert budget.netlist_hashes("tgff") == before


COMMITTED = sorted((ROOT / "reports").glob("mismatch_budget_x*_*.csv"))


def test_drawn_scale_has_committed_samples():
    assert {Path(name).name for name in budget.committed_files()} <= {path.name for path in COMMITTED}


@pytest.mark.parametrize("path", COMMITTED, ids=lambda path: path.name)
def test_committed_samples_name_their_netlists(path):
    lines = path.read_text().splitlines()
    first = lines[0]
    assert sum(1 for line in lines if line[:1].isdigit()) == budget.SAMPLES
    assert first.startswith("# sha256 ")
    named = dict(item.split() for item in first.removeprefix("# sha256 ").split(", "))
    assert set(named) == {str(path.relative_to(ROOT)) for path in budget.netlists("tgff")}
    assert all(re.fullmatch(r"[0-9a-f]{64}", digest) for digest in named.values())


# bands of the second check

@pytest.mark.parametrize("predicted, passes", [(0.69, False), (0.71, True), (1.39, True), (1.41, False)])
def test_sigma_band_just_past_each_end(predicted, passes):
    assert budget.judge(predicted, 1.0, 10.0, 0.0)[0][0] is passes


@pytest.mark.parametrize("moved, passes", [(9.89, False), (9.91, True), (10.09, True), (10.11, False), (-10.0, False)])
def test_shift_band_just_past_each_end(moved, passes):
    assert budget.judge(1.0, 1.0, moved, 0.0)[1][0] is passes


@pytest.mark.parametrize("moved, passes", [(-0.11, False), (-0.09, True), (0.09, True), (0.11, False), (10.0, False)])
def test_offset_band_just_past_each_end(moved, passes):
    assert budget.judge(1.0, 1.0, 10.0, moved)[2][0] is passes


def test_check_without_groups_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(budget, "BUILD", tmp_path)
    with pytest.raises(SystemExit, match="run groups first"):
        budget.check("ss_100C_1v60", "tgff", 3)
