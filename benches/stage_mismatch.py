#!/usr/bin/env python3
import argparse
import math
import os
import random
import re
import statistics
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "stage_mismatch.sp"
SIZING = ROOT / "benches" / "delay_sizing.sp"
BUILD = ROOT / "build" / "stage_mismatch"

# corner, library section, supply, temperature, trim code
CORNERS = {
    "tt_025C_1v80": ("tt_mm", "1.80", "25", 1),
    "ss_100C_1v60": ("ss_mm", "1.60", "100", 2),
}

SAMPLES = 200
STEPS = 15
ARRAYS = 10000
DNL_LIMIT = 0.5
INL_LIMIT = 1.0
# share of lines allowed over either limit, endpoint INL
EXCEED_LIMIT = 0.05
WINDOW = (11.25, 18.75)


def corner_deck(text, section, supply, temperature, code, samples):
    substitutions = [
        (r"^(\.lib \S+sky130\.lib\.spice) tt_mm$", r"\1 " + section),
        (r"^\.param vdd=1\.80$", ".param vdd=" + supply),
        (r"^\.temp 25$", ".temp " + temperature),
        (r"^\.param code=1$", f".param code={code}"),
        (r"^set samples = \d+$", f"set samples = {samples}"),
    ]
    for pattern, replacement in substitutions:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if count != 1:
            sys.exit(f"stage_mismatch: '{pattern}' not found once in {DECK}")
    return text


def parse(log):
    samples = {}
    thresholds = {}
    nominal = elapsed = None
    shifts = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) < 2:
            continue
        try:
            if fields[0] == "result" and fields[1] == "sample":
                samples[int(fields[2])] = (int(fields[4]), float(fields[6]), float(fields[8]))
            elif fields[0] == "result" and fields[1] == "nominal":
                nominal = (float(fields[3]), float(fields[5]))
            elif fields[0] == "result" and fields[1] == "shift":
                shifts.setdefault(fields[2], {})[float(fields[3])] = float(fields[7]) - float(fields[5])
            elif fields[0] == "vth":
                thresholds.setdefault(fields[3], []).append(float(fields[4]))
            elif fields[0] == "Total" and fields[1] == "elapsed":
                elapsed = float(fields[-1])
        except (IndexError, ValueError):
            return None
    return samples, thresholds, nominal, shifts, elapsed


def complete(parsed, samples):
    return (parsed is not None and len(parsed[0]) == samples and parsed[2] is not None
            and len(parsed[3]) == 48 and all(len(moved) == 2 for moved in parsed[3].values())
            and len(parsed[1]) == 16 and parsed[4] is not None
            and all(len(values) == samples for values in parsed[1].values()))


def sizes(path):
    return {name: float(value) for name, value in re.findall(r"\b([wl]_m\w+)=([0-9.]+)", path.read_text())}


def matching_constants(models=None):
    models = models or {"nfet": "nfet_01v8", "pfet": "pfet_01v8"}
    path = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/continuous/models_global.spice"
    if not path.is_file():
        sys.exit(f"stage_mismatch: {path} not found")
    text = path.read_text()
    constants = {}
    for kind, model in models.items():
        match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{model} = ([0-9.eE+-]+)", text)
        if not match:
            sys.exit(f"stage_mismatch: no matching constant for {kind} in {path}")
        constants[kind] = float(match.group(1))
    return constants


# the nfet_01v8 subcircuit multiplies its mismatch term by the same length and
# width factor that scales its corner shift, the pfet_01v8 subcircuit does not
def nfet_factor(width, length):
    return (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)


def threshold_sigma(device, constants, table, geometry=True):
    name = device.split(".")[-1][1:]
    width, length = table["w_" + name], table["l_" + name]
    kind = "pfet" if name.startswith("mp") else "nfet"
    sigma = constants[kind] / math.sqrt(width * length)
    if kind == "nfet" and geometry:
        sigma *= nfet_factor(width, length)
    return sigma


def array_errors(steps, lsb):
    errors = [step / lsb - 1 for step in steps]
    dnl = max(abs(error) for error in errors)
    total = [0.0]
    for error in errors:
        total.append(total[-1] + error)
    inl = max(abs(value) for value in total)
    fitted = max(abs(value - index / len(steps) * total[-1]) for index, value in enumerate(total))
    return dnl, inl, fitted


def summary(values, limit):
    deciles = statistics.quantiles(values, n=10)
    return statistics.median(values), deciles[8], sum(value > limit for value in values) / len(values)


def analyse(name, parsed, constants, table):
    steps_by_sample, thresholds, nominal, shifts, elapsed = parsed
    fast = [steps_by_sample[index][1] for index in sorted(steps_by_sample)]
    slow = [steps_by_sample[index][2] for index in sorted(steps_by_sample)]
    steps = [s - f for s, f in zip(slow, fast)]
    mean = statistics.fmean(steps)
    sigma = statistics.stdev(steps)

    # arrays of independent steps, resampled from the simulated ones
    generator = random.Random(1)
    arrays = [[generator.choice(steps) for _ in range(STEPS)] for _ in range(ARRAYS)]
    errors = [array_errors(array, mean) for array in arrays]
    dnl = summary([error[0] for error in errors], DNL_LIMIT)
    inl = summary([error[1] for error in errors], INL_LIMIT)
    fitted = summary([error[2] for error in errors], INL_LIMIT)
    normal_dnl = 1 - (1 - math.erfc(DNL_LIMIT / (sigma / mean) / math.sqrt(2))) ** STEPS

    # hand check
    contributions = {}
    plain = 0.0
    for device, moved in sorted(shifts.items()):
        low, high = min(moved), max(moved)
        slope = (moved[high] - moved[low]) / ((high - low) * 1000)
        contributions[device] = (slope, threshold_sigma(device, constants, table) * 1000)
        plain += (slope * threshold_sigma(device, constants, table, geometry=False) * 1000) ** 2
    hand = math.sqrt(sum((slope * spread) ** 2 for slope, spread in contributions.values()))
    ranked = sorted(contributions, key=lambda device: -abs(contributions[device][0] * contributions[device][1]))

    ratios = [statistics.stdev(values) * 1000 / contributions[device][1] for device, values in thresholds.items()]

    # fast and slow copies of a device pooled
    sampled = {}
    for device, values in thresholds.items():
        label = device.split(".")[1][1:]
        sampled.setdefault(label, [[], contributions[device][1]])[0].extend(values)
    sampled = {label: (statistics.stdev(values) * 1000, kit) for label, (values, kit) in sampled.items()}

    return {
        "name": name,
        "nominal": nominal[1] - nominal[0],
        "mean": mean,
        "sigma": sigma,
        "sigma_fast": statistics.stdev(fast),
        "sigma_slow": statistics.stdev(slow),
        "dnl": dnl,
        "inl": inl,
        "fitted": fitted,
        "normal_dnl": normal_dnl,
        "negative": sum(step < 0 for step in steps) / len(steps),
        "negative_arrays": sum(min(array) < 0 for array in arrays) / ARRAYS,
        "hand": hand,
        "plain": math.sqrt(plain),
        "ranked": [(device, *contributions[device], (contributions[device][0] * contributions[device][1] / hand) ** 2)
                   for device in ranked[:4]],
        "delay": nominal[0],
        "ratios": (min(ratios), max(ratios)),
        "sampled": sampled,
        "minutes": elapsed / 60,
    }


def goal_checks(result):
    return [
        (WINDOW[0] <= result["nominal"] <= WINDOW[1], f"nominal step {result['nominal']:.2f} ps, window {WINDOW[0]} to {WINDOW[1]} ps"),
        (result["dnl"][2] <= EXCEED_LIMIT, f"DNL > {DNL_LIMIT} LSB in {result['dnl'][2]:.1%} of lines, limit {EXCEED_LIMIT:.0%}"),
        (result["fitted"][2] <= EXCEED_LIMIT, f"endpoint INL > {INL_LIMIT} LSB in {result['fitted'][2]:.1%} of lines, limit {EXCEED_LIMIT:.0%}"),
    ]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=SAMPLES)
    arguments = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        sys.exit("stage_mismatch: PDK_ROOT is not set")
    started = datetime.now(timezone.utc)
    BUILD.mkdir(parents=True, exist_ok=True)

    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    version = next((line.strip("* ").split(" : ")[0] for line in version.splitlines() if "ngspice-" in line), "ngspice")

    # the sizing deck holds the sizes, this deck keeps a copy so that it runs on its own
    table = sizes(SIZING)
    if sizes(DECK) != table:
        sys.exit(f"stage_mismatch: the sizes in {DECK.name} differ from those in {SIZING.name}")
    constants = matching_constants()
    text = DECK.read_text()
    runs = {}
    for name, (section, supply, temperature, code) in CORNERS.items():
        deck = BUILD / f"{name}.sp"
        deck.write_text(corner_deck(text, section, supply, temperature, code, arguments.samples))
        log = open(BUILD / f"{name}.log", "w")
        # run inside build/ because ngspice writes bsim4v5.out to its working directory
        runs[name] = (subprocess.Popen(["ngspice", "-b", deck.name], cwd=BUILD, stdout=log, stderr=subprocess.STDOUT), log)

    for process, log in runs.values():
        process.wait()
        log.close()

    results = []
    for name, (process, _) in runs.items():
        parsed = parse((BUILD / f"{name}.log").read_text())
        if process.returncode != 0 or not complete(parsed, arguments.samples):
            sys.exit(f"stage_mismatch: ngspice failed or left results out for {name}, see build/stage_mismatch/{name}.log")
        results.append(analyse(name, parsed, constants, table))

    with open(BUILD / "steps.csv", "w") as output:
        output.write("run,sample,seed,t_fast_ps,t_slow_ps,step_ps\n")
        for name in runs:
            steps_by_sample = parse((BUILD / f"{name}.log").read_text())[0]
            for index in sorted(steps_by_sample):
                seed, fast, slow = steps_by_sample[index]
                output.write(f"{name},{index},{seed},{fast:.4f},{slow:.4f},{slow - fast:.4f}\n")

    minutes = (datetime.now(timezone.utc) - started).total_seconds() / 60
    print(f"{started:%Y-%m-%d %H:%M} UTC, {version}, {arguments.samples} samples a run, {minutes:.1f} min, logs in build/stage_mismatch/")
    print(f"matching constants nfet {constants['nfet'] * 1e3:.3f} mV um, pfet {constants['pfet'] * 1e3:.3f} mV um")
    print()
    print(f"{'run':18} {'nominal':>8} {'mean':>8} {'sigma':>7} {'sigma':>7} {'fast':>6} {'slow':>6} {'hand':>6} {'plain':>6} "
          f"{'step<0':>7} {'arrays':>7}")
    print(f"{'':18} {'ps':>8} {'ps':>8} {'ps':>7} {'LSB':>7} {'ps':>6} {'ps':>6} {'ps':>6} {'ps':>6}")
    for result in results:
        print(f"{result['name']:18} {result['nominal']:8.2f} {result['mean']:8.2f} {result['sigma']:7.2f} "
              f"{result['sigma'] / result['mean']:7.3f} {result['sigma_fast']:6.2f} {result['sigma_slow']:6.2f} "
              f"{result['hand']:6.2f} {result['plain']:6.2f} {result['negative']:7.1%} {result['negative_arrays']:7.1%}")
    print()
    print(f"{STEPS}-step arrays ({ARRAYS} resampled)   DNL median  p90  >{DNL_LIMIT}   "
          f"INL median  p90  >{INL_LIMIT}   endpoint INL median  p90  >{INL_LIMIT}   DNL >{DNL_LIMIT} normal")
    for result in results:
        dnl, inl, fitted = result["dnl"], result["inl"], result["fitted"]
        print(f"{result['name']:36} {dnl[0]:5.2f} {dnl[1]:5.2f} {dnl[2]:5.1%}   {inl[0]:5.2f} {inl[1]:5.2f} {inl[2]:5.1%}   "
              f"{fitted[0]:13.2f} {fitted[1]:5.2f} {fitted[2]:5.1%}   {result['normal_dnl']:7.1%}")
    print()
    for result in results:
        low, high = result["ratios"]
        print(f"{result['name']}: {result['minutes']:.1f} min, ans_delay_1 t_rise {result['delay']:.1f} ps, "
              f"sampled/kit threshold sigma {low:.2f} to {high:.2f}")
        for device, slope, spread, share in result["ranked"]:
            print(f"  {device:12} {slope:+.3f} ps/mV x {spread:4.1f} mV, {share:4.0%} of the variance")
    print()
    print("threshold sigma in mV, kit and sampled over the fast and slow stage")
    for result in results:
        print(f"  {result['name']:18} " + "  ".join(f"{name} {kit:.1f} {spread:.1f}" for name, (spread, kit) in result["sampled"].items()))
    print()

    failures = 0
    for result in results:
        for passed, message in goal_checks(result):
            print(f"{result['name']}: {'pass' if passed else 'FAIL'}, {message}")
            failures += not passed
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
