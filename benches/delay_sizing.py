#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "delay_sizing.sp"
BUILD = ROOT / "build" / "delay_sizing"

CORNERS = {
    "tt_025C_1v80": ("tt", "1.80", "25"),
    "ss_100C_1v60": ("ss", "1.60", "100"),
    "ff_n40C_1v95": ("ff", "1.95", "-40"),
}

# ff is reported but not held to the targets
BINDING = ("tt_025C_1v80", "ss_100C_1v60")

TARGET = 15.0
TOLERANCE = 0.25
WINDOW = (TARGET * (1 - TOLERANCE), TARGET * (1 + TOLERANCE))
MINIMUM_SPAN = 10.0
MAXIMUM_RISE = 150.0

# mn1 and the branches lie in one diffusion strip, so they must share a width
STRIP = ("mn1", "mb", "mt0", "mt1", "mt2")
WIDTHS = {"nfet": (0.42, 0.65), "pfet": (0.42, 1.00)}
LENGTHS = (0.15, 1.00)


def corner_deck(text, section, supply, temperature):
    substitutions = [
        (r"^(\.lib \S+sky130\.lib\.spice) tt$", r"\1 " + section),
        (r"^\.param vdd=1\.80$", ".param vdd=" + supply),
        (r"^\.temp 25$", ".temp " + temperature),
    ]
    for pattern, replacement in substitutions:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if count != 1:
            sys.exit(f"delay_sizing: '{pattern}' not found once in {DECK}")
    return text


def layout_errors(text):
    sizes = {name: float(value) for name, value in re.findall(r"\b([wl]_m\w+)=([0-9.]+)", text)}
    devices = sorted({name[2:] for name in sizes})
    errors = []
    if len({sizes["w_" + name] for name in STRIP}) != 1:
        errors.append("mn1, mb, mt0, mt1 and mt2 differ in width")
    for name in devices:
        width, length = sizes["w_" + name], sizes["l_" + name]
        low, high = WIDTHS["pfet" if name.startswith("mp") else "nfet"]
        if not low <= width <= high:
            errors.append(f"{name} w={width} outside {low} to {high}")
        if not LENGTHS[0] <= length <= LENGTHS[1] or abs(length * 100 - round(length * 100)) > 1e-6:
            errors.append(f"{name} l={length} outside {LENGTHS[0]} to {LENGTHS[1]} in 0.01 steps")
    return errors


def parse(log):
    codes = {}
    fast = hand = None
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != "result":
            continue
        if fields[1] == "code":
            codes[int(fields[2])] = {k: float(v) for k, v in zip(fields[3::2], fields[4::2])}
        elif fields[1] == "fast":
            fast = {k: float(v) for k, v in zip(fields[2::2], fields[3::2])}
        elif fields[1] == "hand":
            hand = {k: float(v) for k, v in zip(fields[2::2], fields[3::2])}
    if len(codes) != 8 or fast is None or hand is None:
        return None
    # a failed measure prints nan, which no limit comparison would catch
    values = [v for table in list(codes.values()) + [fast, hand] for v in table.values()]
    if not all(math.isfinite(v) for v in values):
        return None
    return codes, fast, hand


def corner_results(corner, returncode, log):
    parsed = parse(log)
    if returncode != 0 or parsed is None:
        sys.exit(f"delay_sizing: ngspice failed at {corner}, see build/delay_sizing/{corner}.log")
    return parsed


class Verdict(NamedTuple):
    best: int
    lsb: float
    span: float
    window: bool
    narrow: bool
    slow: bool

    @property
    def failures(self):
        return (not self.window) + self.narrow + self.slow


def judge(codes, fast):
    best = min(range(8), key=lambda code: abs(codes[code]["lsb"] - TARGET))
    lsb = codes[best]["lsb"]
    span = codes[0]["lsb"] - codes[7]["lsb"]
    low, high = WINDOW
    return Verdict(best, lsb, span, low <= lsb <= high, span < MINIMUM_SPAN, fast["t_rise"] > MAXIMUM_RISE)


def main():
    if "PDK_ROOT" not in os.environ:
        sys.exit("delay_sizing: PDK_ROOT is not set")
    started = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    BUILD.mkdir(parents=True, exist_ok=True)

    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    version = next((line.strip("* ").split(" : ")[0] for line in version.splitlines() if "ngspice-" in line), "ngspice")

    text = DECK.read_text()
    runs = {}
    for corner, (section, supply, temperature) in CORNERS.items():
        deck = BUILD / f"{corner}.sp"
        deck.write_text(corner_deck(text, section, supply, temperature))
        log = open(BUILD / f"{corner}.log", "w")
        # run inside build/ because ngspice writes bsim4v5.out to its working directory at ff
        runs[corner] = (subprocess.Popen(["ngspice", "-b", deck.name], cwd=BUILD, stdout=log, stderr=subprocess.STDOUT), log)

    results = {}
    for corner, (process, log) in runs.items():
        process.wait()
        log.close()
        results[corner] = corner_results(corner, process.returncode, (BUILD / f"{corner}.log").read_text())

    names = list(CORNERS)
    print(f"{started}, {version}, logs in build/delay_sizing/")
    print()
    print("code  " + "  ".join(f"{name + ' LSB/ps':>18}" for name in names))
    for code in range(8):
        print(f"{code:4d}  " + "  ".join(f"{results[name][0][code]['lsb']:18.2f}" for name in names))
    print()

    failures = 0
    for error in layout_errors(text):
        print(f"layout: {error}")
        failures += 1
    low, high = WINDOW
    for name in names:
        codes, fast, hand = results[name]
        verdict = judge(codes, fast)
        best, lsb, span, window, _, slow = verdict
        if name in BINDING:
            failures += verdict.failures
        print(f"{name}: nearest code {best} at {lsb:.2f} ps ({'inside' if window else 'outside'} {low:.2f} to {high:.2f} ps), "
              f"span {span:.2f} ps ({'ok' if span >= MINIMUM_SPAN else 'below'} {MINIMUM_SPAN:.0f} ps)")
        print(f"  ans_delay_1 t_rise {fast['t_rise']:.1f} ps ({'above' if slow else 'within'} {MAXIMUM_RISE:.0f} ps), t_fall {fast['t_fall']:.1f} ps, "
              f"second inverter {fast['second_rise']:.1f} ps, n1 fall 80-20 {fast['n1_fall']:.1f} ps, Y rise 20-80 {fast['y_rise']:.1f} ps")
        print(f"  hand C {hand['c_load_ff']:.2f} fF, I {hand['isat_ua']:.1f} uA, CV/2I {hand['t_hand']:.1f} ps, "
              f"simulated/hand {fast['second_rise'] / hand['t_hand']:.2f}, mean pull-up current {hand['i_mean_ua']:.1f} uA")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
