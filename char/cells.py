import dataclasses
import itertools
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "anstick.toml"

SUPPLIES = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}

# index values of the kit's small cells (sky130_fd_sc_hd__buf_1), the five lowest of each axis
SLEWS_NS = (0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108)
LOADS_PF = (0.0005, 0.0012632, 0.0031914, 0.0080627, 0.0203697)

# Liberty's thresholds, as in the kit
INPUT_THRESHOLD = 0.5
OUTPUT_THRESHOLD = 0.5
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8
SLEW_DERATE = 1.0


@dataclasses.dataclass(frozen=True)
class Description:
    """What the netlist cannot tell: the logic of each output, and the pins that select a timing group."""

    functions: dict
    selects: tuple = ()


DESCRIPTIONS = {
    "ans_delay_1": Description({"Y": "A"}),
    "ans_trimdelay_1": Description({"Y": "A"}, selects=("T2", "T1", "T0")),
}


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    inputs: tuple
    outputs: tuple
    functions: dict
    selects: tuple
    area: float

    @property
    def arc_inputs(self):
        """Inputs that an output follows; the others only select a timing group."""
        return tuple(pin for pin in self.inputs if any(pin in names(text) for text in self.functions.values()))

    def codes(self):
        return range(2 ** len(self.selects))

    def select_levels(self, code):
        """{pin: level}, the last select pin being bit 0."""
        width = len(self.selects)
        return {pin: (code >> (width - 1 - at)) & 1 for at, pin in enumerate(self.selects)}

    def when(self, code):
        return condition(self.select_levels(code))

    def condition(self, levels):
        """A when string over these levels, arc inputs first, then the select pins from the highest bit."""
        order = [*self.arc_inputs, *self.selects, *self.inputs]
        return condition({pin: levels[pin] for pin in dict.fromkeys(order) if pin in levels})


def condition(levels):
    """A Liberty when string, such as "!T2&!T1&T0"."""
    return "&".join(pin if level else f"!{pin}" for pin, level in levels.items())


def names(expression):
    return set(re.findall(r"[A-Za-z_]\w*", expression))


def evaluate(expression, levels):
    """0 or 1 for a Liberty expression of !, & (or *), | (or +) and parentheses."""
    words = re.sub(r"[A-Za-z_]\w*", lambda match: f" {bool(levels[match[0]])} ", expression)
    for sign, word in (("!", "not"), ("&", "and"), ("*", "and"), ("|", "or"), ("+", "or")):
        words = words.replace(sign, f" {word} ")
    if not re.fullmatch(r"(\s|\(|\)|True|False|not|and|or)*", words):
        raise ValueError(f"cannot evaluate {expression!r}")
    return int(eval(words, {"__builtins__": {}}))


def input_states(cell):
    """Every level of the inputs, in port order."""
    return [dict(zip(cell.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(cell.inputs))]


def sense(cell, output, pin):
    """positive_unate or negative_unate, from the function."""
    rises = set()
    for levels in input_states(cell):
        if levels[pin] == 0:
            low = evaluate(cell.functions[output], levels)
            high = evaluate(cell.functions[output], levels | {pin: 1})
            if low != high:
                rises.add(high > low)
    if rises == {True}:
        return "positive_unate"
    if rises == {False}:
        return "negative_unate"
    raise ValueError(f"{cell.name}: {output} is not unate in {pin}")


def configuration(path=CONFIG):
    """The configuration with its included files, [[corner]] tables gathered from wherever they stand."""
    whole = tomllib.loads(path.read_text())
    corners = list(whole.get("corner", []))
    included = whole.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        part = configuration(ROOT / other)
        corners += part["corner"]
        for key, value in part.items():
            whole.setdefault(key, value)
    # tables of one corner name add up, as signoff reads them
    merged = {}
    for entry in corners:
        merged.setdefault(entry["name"], {}).update(entry)
    whole["corner"] = list(merged.values())
    return whole


def corners(config):
    return [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])) for entry in config["corner"]]


def subckt_ports(netlist, name):
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == name:
            return tuple(fields[2:])
    raise ValueError(f"{netlist} has no .subckt {name}")


def lef_macro(path, name):
    """(width times height, {pin: direction}) of the macro's signal pins."""
    text = path.read_text()
    macro = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", text, re.M | re.S)
    if not macro:
        raise ValueError(f"{path} has no MACRO {name}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro[1], re.M)
    if not size:
        raise ValueError(f"{path}: MACRO {name} has no SIZE")
    pins = {}
    for pin, body in re.findall(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", macro[1], re.M | re.S):
        use = re.search(r"USE (\w+)", body)
        direction = re.search(r"DIRECTION (\w+)", body)
        if use and use[1] == "SIGNAL":
            pins[pin] = direction[1].lower() if direction else "input"
    return float(size[1]) * float(size[2]), pins


def has_signals(name, lef):
    return bool(lef_macro(lef, name)[1])


def cell(name, netlist, lef):
    if name not in DESCRIPTIONS:
        raise ValueError(f"{name} has signal pins but no description in char/cells.py")
    described = DESCRIPTIONS[name]
    area, pins = lef_macro(lef, name)
    ports = subckt_ports(netlist, name)
    signals = [port for port in ports if port not in SUPPLIES]
    if sorted(signals) != sorted(pins):
        raise ValueError(f"{name}: the netlist's signal ports {signals} differ from the LEF's {sorted(pins)}")
    outputs = tuple(port for port in signals if pins[port] == "output")
    inputs = tuple(port for port in signals if pins[port] == "input")
    if sorted(outputs) != sorted(described.functions):
        raise ValueError(f"{name}: the LEF's outputs {list(outputs)} are not those described {sorted(described.functions)}")
    if missing := [pin for pin in described.selects if pin not in inputs]:
        raise ValueError(f"{name}: the select pins {missing} are no inputs")
    return Cell(name, ports, inputs, outputs, dict(described.functions), described.selects, area)
