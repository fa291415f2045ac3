import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech"
KLAYOUT_DECK = KIT / "klayout" / "drc" / "sky130A_mr.drc"
MAGIC_TECH = KIT / "magic" / "sky130A.tech"


def rules():
    rows = []
    for line in (ROOT / "rules" / "sky130.rules").read_text().splitlines():
        fields = line.split("#")[0].split()
        if fields:
            rows.append(fields)
    return rows


def klayout_value(name):
    """The value in nm (nm2 for an area) that the deck's message for this rule states."""
    text = KLAYOUT_DECK.read_text()
    messages = re.findall(r'output\("' + re.escape(name) + r'",\s*"([^"]*)"', text)
    assert messages, f"{name} is not in the KLayout deck"
    found = re.search(r":\s*([0-9.]+)um(²?)", messages[0])
    if found is None:
        # a rule such as ct.4 only asks for cover, an enclosure of zero
        assert "covered" in messages[0] or "enclosed" in messages[0], messages[0]
        return 0
    return round(float(found.group(1)) * (1e6 if found.group(2) else 1e3))


def magic_values(name):
    """Every number on the lines of the Magic DRC rule whose message names this rule."""
    lines = MAGIC_TECH.read_text().splitlines()
    # a sum of two rules is written without spaces in the table, with them in the message
    name = name.replace("+", " + ")
    numbers = set()
    for index, line in enumerate(lines):
        if f"({name})" not in line:
            continue
        start = index
        while start > 0 and lines[start - 1].rstrip().endswith("\\"):
            start -= 1
        for text in lines[start:index + 1]:
            numbers.update(int(value) for value in re.findall(r"(?<![\w.])(\d+)(?![\w.])", text.split('"')[0]))
    assert numbers, f"{name} is not in the Magic technology file"
    return numbers


def magic_grow(layer):
    """The first grow of a CIF output layer in the Magic technology file, in nm."""
    lines = MAGIC_TECH.read_text().splitlines()
    for index, line in enumerate(lines):
        if line.split()[:2] == ["layer", layer]:
            for text in lines[index + 1:]:
                words = text.split()
                if words and words[0] == "layer":
                    break
                if words and words[0] == "grow":
                    return int(words[1])
    raise AssertionError(f"{layer} has no grow in the Magic technology file")


# Magic writes these rules between device types, across the layer that it grows around one of them
DEVICE_SPACING = {"hvtp.4": "HVTP"}


@pytest.mark.parametrize("row", rules(), ids=lambda row: row[0])
def test_value_is_the_kits(row):
    name, default, source = row[0], int(row[3]), row[5]
    if source == "klayout":
        assert klayout_value(name) == default
    elif name in DEVICE_SPACING:
        assert {value - magic_grow(DEVICE_SPACING[name]) for value in magic_values(name)} == {default}
    else:
        assert default in magic_values(name)


def test_hvtp4_is_the_device_spacing_less_the_hvtp_grown_around_a_high_vt_gate():
    assert magic_values("hvtp.4") == {360}
    assert magic_grow("HVTP") == 180
    with pytest.raises(AssertionError):
        magic_grow("NOKIT")


def test_an_unknown_name_is_not_found():
    with pytest.raises(AssertionError):
        klayout_value("nokit.1")
    with pytest.raises(AssertionError):
        magic_values("nokit.1")
