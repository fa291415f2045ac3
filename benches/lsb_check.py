#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "stage_lsb.sp"
LIMITS = ROOT / "signoff" / "anstick.limits.toml"
BUILD = ROOT / "build" / "lsb_check"
CELLS = ("ans_delay_1", "ans_trimdelay_1")

# C V / 2 I takes the pull-down at full gate drive, while A is still rising during most of the fall of n1, so
# the hand estimate runs short of the transient: about 0.6 of it at every corner; a factor of 2 either way
# must leave the band
RATIO_BAND = (0.45, 0.85)
EDGE_RATIO = 10.0
TARGET_LSB = 15.0


def corner(name):
    """A corner of the locked limits, or one named in the kit's manner (ff_n40C_1v95) for a figure without a row."""
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    if name in corners:
        return corners[name]
    match = re.fullmatch(r"(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d\d)", name)
    if not match:
        sys.exit(f"lsb_check: no corner {name} in {LIMITS}, and the name does not give one")
    process, sign, temperature, volts, hundredths = match.groups()
    return {"name": name, "process": process, "temp": -int(temperature) if sign else int(temperature),
            "vdd": int(volts) + int(hundredths) / 100}


def header(entry, netlists):
    pdk = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    lines = [f".lib {pdk} {entry['process']}", f".param vdd={entry['vdd']}", f".temp {entry['temp']}"]
    for cell in CELLS:
        path = netlists / f"{cell}.spice"
        if not path.is_file():
            sys.exit(f"lsb_check: {path} not found, run signoff extract first")
        lines.append(f".include {path.resolve()}")
    return "\n".join(lines) + "\n"


def transient_deck(entry, netlists):
    """The stage bench's own deck, with a falling input edge and the falling delays at codes 0 and 7 added."""
    title, body = DECK.read_text().split("\n", 1)
    edits = [
        (r"^vin in 0 pwl\(0 0 0\.2n 0 0\.22n \{vdd\}\)$", "vin in 0 pwl(0 0 0.2n 0 0.22n {vdd} 1.2n {vdd} 1.22n 0)"),
        (r"^tran 1p 1\.5n 0 1p$", "tran 1p 2.5n 0 1p"),
        (r"^\.endc$", "\n".join([
            "meas tran fall_fast trig v(f1) val=half fall=1 targ v(f2) val=half fall=1",
            "meas tran fall_slow0 trig v(s0_1) val=half fall=1 targ v(s0_2) val=half fall=1",
            "meas tran fall_slow7 trig v(s7_1) val=half fall=1 targ v(s7_2) val=half fall=1",
            "let falls = (fall_slow0 - fall_slow7)*1e12",
            "echo fall_trim_ps = $&falls",
            ".endc"])),
    ]
    for pattern, replacement in edits:
        body, count = re.subn(pattern, replacement, body, flags=re.M)
        if count != 1:
            sys.exit(f"lsb_check: '{pattern}' not found once in {DECK}")
    return f"{title}, second check\n{header(entry, netlists)}{body}"


def node_deck(entry, netlists, code):
    """Pull-down current out of n1 and the capacitance of n1, with A high and Y held low as the edge begins."""
    bits = " ".join("vpwr" if code >> bit & 1 else "0" for bit in range(3))
    return f"""n1 of ans_trimdelay_1 at code {code}
{header(entry, netlists)}.csparam vdd={{vdd}}
vpwr vpwr 0 {{vdd}}
va a 0 {{vdd}}
vy y 0 0
xdut a {bits} 0 0 vpwr vpwr y ans_trimdelay_1
vn1 xdut.n1 0 dc {{vdd/2}} ac 1
.control
set num_threads=1
op
let current = -i(vn1)
echo node_current = $&current
ac lin 1 1e8 1e8
let admittance = -i(vn1)
let capacitance = imag(admittance)/(2*pi*1e8)
let farads = capacitance
echo node_capacitance = $&farads
.endc
.end
"""


def run(text, name):
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=BUILD, capture_output=True, text=True)
    (BUILD / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"lsb_check: ngspice failed on {name}, see {BUILD / (name + '.log')}")
    return figures(result.stdout, BUILD / f"{name}.log")


def figures(text, where):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S*)\s*$", line)
        if match and match.group(1).startswith(("lsb_", "fall_", "node_", "trim_", "fast_")):
            try:
                value = float(match.group(2))
            except ValueError:
                sys.exit(f"lsb_check: '{line.strip()}' in {where} is not a number")
            if not math.isfinite(value):
                sys.exit(f"lsb_check: '{line.strip()}' in {where} is not a number")
            values[match.group(1)] = value
    return values


def need(values, names, where):
    missing = [name for name in names if name not in values]
    if missing:
        sys.exit(f"lsb_check: {', '.join(missing)} missing from {where}")
    return [values[name] for name in names]


def judge(lsbs, currents, capacitance, vdd, fall_trim):
    """Returns the checks as (passed, message) from the measured figures."""
    code = min(range(7), key=lambda index: (abs(lsbs[index] - TARGET_LSB), index))
    step = lsbs[code] - lsbs[code + 1]
    hand = capacitance * vdd / 2 * (1 / currents[0] - 1 / currents[1]) * 1e12
    ratio = hand / step
    edges = lsbs[0] - lsbs[7]
    edge_ratio = edges / abs(fall_trim) if fall_trim else math.inf
    return code, [
        (RATIO_BAND[0] <= ratio <= RATIO_BAND[1],
         f"codes {code} and {code + 1}: C V / 2 I gives {hand:.2f} ps between them, the transient {step:.2f} ps, "
         f"ratio {ratio:.2f}, band {RATIO_BAND[0]} to {RATIO_BAND[1]}"),
        (edge_ratio >= EDGE_RATIO,
         f"codes 0 to 7 move the rising edge by {edges:.2f} ps and the falling edge by {fall_trim:+.2f} ps, "
         f"ratio {edge_ratio:.1f}, at least {EDGE_RATIO:g}"),
    ]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlists", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--corner", default="tt_025C_1v80")
    arguments = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        sys.exit("lsb_check: PDK_ROOT is not set")
    entry = corner(arguments.corner)
    netlists = Path(arguments.netlists)

    edges = run(transient_deck(entry, netlists), "transient")
    lsbs = need(edges, [f"lsb_code{code}_ps" for code in range(8)], "the transient")
    (fall_trim,) = need(edges, ["fall_trim_ps"], "the transient")
    code = min(range(7), key=lambda index: (abs(lsbs[index] - TARGET_LSB), index))

    currents, capacitances = [], []
    for each in (code, code + 1):
        node = run(node_deck(entry, netlists, each), f"node_code{each}")
        current, capacitance = need(node, ["node_current", "node_capacitance"], f"the node run at code {each}")
        if current <= 0 or capacitance <= 0:
            sys.exit(f"lsb_check: code {each} gives {current} A and {capacitance} F at n1, both must be positive")
        currents.append(current)
        capacitances.append(capacitance)

    print(f"{arguments.corner}: LSB by code " + " ".join(f"{lsb:.2f}" for lsb in lsbs) + " ps")
    print(f"n1 at vdd/2: {currents[0] * 1e6:.2f} and {currents[1] * 1e6:.2f} uA at codes {code} and {code + 1}, "
          f"{capacitances[0] * 1e15:.2f} fF")
    _, checks = judge(lsbs, currents, capacitances[0], entry["vdd"], fall_trim)
    for passed, message in checks:
        print(f"{'pass' if passed else 'FAIL'}: {message}")
    return 0 if all(passed for passed, _ in checks) else 1


if __name__ == "__main__":
    sys.exit(main())
