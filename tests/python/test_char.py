import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))

import cells  # noqa: E402
import characterise  # noqa: E402
import library  # noqa: E402
from session import Session, SpiceError, parse_values  # noqa: E402


RC_DECK = """* rc
vin in 0 pwl(0 0 10p 0 30p 1)
r1 in out 1k
c1 out 0 10f
.end
"""

TRIMMED = cells.Cell("ans_trimdelay_1", ("A", "T0", "T1", "T2", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A", "T0", "T1", "T2"),
                     ("Y",), {"Y": "A"}, ("T2", "T1", "T0"), 20.0192)


def synthetic(cell):
    """Measurements of the right shape, so that a library can be built without ngspice."""
    grid = [[1e-10 + 1e-12 * (slew + load) for load in range(5)] for slew in range(5)]
    tables = {edge: {"delay": grid, "slew": grid, "energy": [[1e-14] * 5] * 5} for edge in ("fall", "rise")}
    return {"leakage": {cell.condition(state): 1e-10 for state in cells.input_states(cell)},
            "capacitance": {(pin, edge): 2e-15 for pin in cell.inputs for edge in ("rise", "fall")},
            "arcs": [("A", "Y", code, tables) for code in cell.codes()]}


def tables(group):
    for child in group.groups:
        if child.get("index_1") is not None:
            yield child
        yield from tables(child)


def index(group, key):
    return [float(word) for word in group.get(key)[0].value.split(",")]


# measurements

def test_values_are_read():
    assert parse_values(["result delay=1.5e-11 slew=2E-11\n"], ["delay", "slew"]) == {"delay": 1.5e-11, "slew": 2e-11}


@pytest.mark.parametrize("line", ["result delay=1.5e-11", "result delay=1.5e-11 slew=", "result delay=1.5e-11 slew=1.2.3",
                                  "result delay=1.5e-11 slew=nan", "result delay=1.5e-11 slew=1e-11 slew=1e-11", "no result"])
def test_missing_or_garbled_values_fail(line):
    with pytest.raises(SpiceError):
        parse_values([line], ["delay", "slew"])


def test_a_measure_that_fails_in_ngspice_fails(tmp_path):
    with Session(RC_DECK, tmp_path) as session:
        found = session.measure(["tran 1p 200p", "meas tran half when v(out)=0.5 rise=1"], ["half"])
        assert 20e-12 < found["half"] < 60e-12
        with pytest.raises(SpiceError):
            session.measure(["tran 1p 200p", "meas tran never when v(out)=2 rise=1"], ["never"])


# failures

def test_a_deck_that_ngspice_refuses_fails(tmp_path):
    with pytest.raises(SpiceError):
        Session(RC_DECK.replace("c1 out 0 10f", "x1 out 0 no_such_cell"), tmp_path)


def test_a_failing_job_fails_the_run():
    def broken():
        raise SpiceError("timestep too small")

    with pytest.raises(characterise.CharacterisationError, match="timestep too small"):
        characterise.run_jobs([(("ans_delay_1", "tt", 0), lambda: 1.0, ()), (("ans_delay_1", "tt", 1), broken, ())], 2)


def test_a_broken_netlist_fails_the_characteriser(tmp_path):
    netlist = tmp_path / "ans_delay_1.spice"
    netlist.write_text(".subckt ans_delay_1 A VGND VNB VPB VPWR Y\nX0 Y A VPWR VPB no_such_model w=1 l=0.15\n.ends\n")
    status = characterise.main(["--cells", "ans_delay_1", "--netlist", f"ans_delay_1={netlist}", "--out", str(tmp_path / "out"), "--jobs", "4"])
    assert status == 1
    assert not (tmp_path / "out" / "lib").exists()


# timing groups

def test_when_of_every_trim_code():
    assert [TRIMMED.when(code) for code in TRIMMED.codes()] == [
        "!T2&!T1&!T0", "!T2&!T1&T0", "!T2&T1&!T0", "!T2&T1&T0", "T2&!T1&!T0", "T2&!T1&T0", "T2&T1&!T0", "T2&T1&T0"]


def test_each_code_has_its_timing_group():
    cell = library.cell_group(TRIMMED, synthetic(TRIMMED))
    output = cell.get_group("pin", "Y")
    assert [timing.get("when").value for timing in output.get_groups("timing")] == [TRIMMED.when(code) for code in TRIMMED.codes()]
    assert {pin.args[0].value for pin in cell.get_groups("pin")} == {"A", "T0", "T1", "T2", "Y"}


def test_index_values_are_as_declared():
    corner = cells.Corner("tt_025C_1v80", "tt", 1.8, 25.0)
    text = str(library.library(corner, [library.cell_group(TRIMMED, synthetic(TRIMMED))]))
    found = list(tables(parse_liberty(text)))
    assert len(found) == 2 + 8 * 6
    for group in found:
        assert index(group, "index_1") == list(cells.SLEWS_NS)
        assert index(group, "index_2") == list(cells.LOADS_PF)


@pytest.mark.parametrize("path", sorted((ROOT / "lib").glob("anstick__*.lib")), ids=lambda path: path.name)
def test_committed_libraries_keep_the_declared_index(path):
    lines = path.read_text().splitlines()
    assert lines[0] == "/* written by char/characterise.py */"
    for group in tables(parse_liberty("\n".join(lines[1:]))):
        assert index(group, "index_1") == list(cells.SLEWS_NS)
        assert index(group, "index_2") == list(cells.LOADS_PF)


def test_corner_tables_of_one_name_add_up(tmp_path):
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n')
    (tmp_path / "top.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n[[corner]]\nname = "tt"\nlib = ["a.lib"]\n')
    config = cells.configuration(tmp_path / "top.toml")
    assert config["corner"] == [{"name": "tt", "lib": ["a.lib"], "process": "tt", "vdd": 1.8, "temp": 25}]
    assert cells.corners(config)[0].process == "tt"
