#!/usr/bin/env python3
import argparse
import hashlib
import importlib.util
import json
import math
import os
import re
import statistics
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
SAMPLERS = ROOT / "benches" / "samplers"
LIMITS = ROOT / "signoff" / "anstick.limits.toml"
BUILD = ROOT / "build" / "mismatch_budget"
REPORTS = ROOT / "reports"

sys.path.insert(0, str(ROOT / "char"))
from session import Session  # noqa: E402

CELLS = ROOT / "cells"

# the leaf cells sit under an HVTP collar but draw regular-Vt pfets, as the sampler will
MODELS = {"nfet": "nfet_01v8", "pfet": "pfet_01v8"}

STAGE_CELLS = ("ans_trimdelay_1", "ans_delay_1")


class Stage(NamedTuple):
    ports: list
    devices: list


def schematic(cell):
    return CELLS / cell / f"{cell}.spice"


def read_stage(cell, path=None):
    """Ports and devices of a line stage, each device as (name, type, fingers, w, l, drain, gate, source) in um."""
    path = path or schematic(cell)
    kinds = {f"sky130_fd_pr__{model}": kind for kind, model in MODELS.items()}
    ports, instances = None, []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", cell]:
            ports = fields[2:]
        elif ports is not None and fields[:1] == [".ends"]:
            break
        elif ports is not None and fields and fields[0][0] in "xX":
            if len(fields) < 6 or fields[5] not in kinds:
                raise ValueError(f"{path}: '{line}' is not a device of {', '.join(MODELS.values())}")
            size = dict(field.lower().split("=", 1) for field in fields[6:] if "=" in field)
            instances.append((fields[0][1:].lower(), kinds[fields[5]], float(size["w"]), float(size["l"]),
                              *fields[1:4]))
    if not instances:
        raise ValueError(f"{path}: no devices in {cell}")

    # fingers are lettered from a, so mb is one device and mp2a to mp2d are the four fingers of mp2
    names = {instance[0] for instance in instances}
    devices = {}
    for name, *rest in instances:
        base = name[:-1] if name[-1].isalpha() and name[:-1] + "a" in names else name
        devices.setdefault(base, []).append((name, tuple(rest)))
    stage = []
    for base, fingers in devices.items():
        letters = [name[len(base):] for name, _ in fingers]
        if len(fingers) > 1 and letters != [chr(ord("a") + index) for index in range(len(fingers))]:
            raise ValueError(f"{path}: fingers of {base} are not lettered a, b, c in order")
        if len({size for _, size in fingers}) != 1:
            raise ValueError(f"{path}: fingers of {base} differ in size or nets")
        kind, width, length, drain, gate, source = fingers[0][1]
        stage.append((base, kind, len(fingers), width, length, drain, gate, source))
    return Stage(ports, stage)


STAGES = {cell: read_stage(cell) for cell in STAGE_CELLS}

# the widest finger of each type: pfets under the HVTP collar, nfets as wide as the drawn stages' n band holds
FINGER_LIMIT = {"pfet": 0.635, "nfet": 0.65}
MIN_FINGER = 0.42
GRID = 0.005
DRAWN_SCALE = re.compile(r"^\*.*\bdrawn at scale (\d+(?:\.\d+)?) of the study Mismatch budget\b", re.M)


def drawn_scale(cell, path=None):
    """The common scale at which the schematic of a line stage is drawn, from its header."""
    path = path or schematic(cell)
    found = DRAWN_SCALE.findall(path.read_text())
    if len(found) != 1:
        raise ValueError(f"{path}: expected one line '* drawn at scale N of the study Mismatch budget'")
    return float(found[0])


def fingers_of(kind, total):
    """The fewest fingers of equal width, on the grid, that hold a device of this total width.

    A device just over one finger's limit (the sampler's 0.64 um pfets at scale 1) would split into fingers narrower
    than the narrowest that the stages draw, so it is cut to whole fingers at the limit instead.
    """
    count = math.ceil(round(total / FINGER_LIMIT[kind], 6))
    width = round(round(total / count / GRID) * GRID, 3)
    if count > 1 and width < MIN_FINGER:
        count, width = count - 1, FINGER_LIMIT[kind]
    return count, width


def scaled_stages(scale, stages=STAGES):
    """Every device of both line stages at a common scale, in fingers of equal width."""
    scaled = {}
    for cell, stage in stages.items():
        factor = scale / drawn_scale(cell)
        scaled[cell] = stage._replace(devices=[(name, kind, *fingers_of(kind, fingers * width * factor), *rest)
                                               for name, kind, fingers, width, *rest in stage.devices])
    return scaled

# wire of one tap: the strap to the next slice and the run to the sampler
WIRE_FF = 2.0
TARGET_LSB = 15.0
RESOLUTION = 0.05
BRACKET = 30.0
START = 0.9
SETTLE = 1.1
MAX_STEP = 2.0

SAMPLES = 200
RANKING_SAMPLES = 40


def stop_wave(vdd, skew_ps):
    """STOP pulses once while START is low, so the sampler holds a 0 before the edges under test."""
    rise = 20
    points = [(0, 0), (50, 0), (50 + rise, vdd), (250, vdd), (250 + rise, 0)]
    edge = START * 1000 + skew_ps
    points += [(edge, 0), (edge + rise, vdd)]
    return " ".join(f"{moment:.4f}p {value}" for moment, value in points)


def corners():
    limits = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


def stage_subckt(cell, stages=STAGES):
    ports, devices = stages[cell]
    lines = [f".subckt {cell} {' '.join(ports)}"]
    for device, kind, fingers, width, length, drain, gate, source in devices:
        bulk = "VPB" if kind == "pfet" else "VNB"
        lines.append(f"x{device} {drain} {gate} {source} {bulk} {kind} width={width} length={length} fingers={fingers}")
    lines.append(".ends")
    return "\n".join(lines)


def drawn_common():
    """The common scale of the drawn stages, at which the sampler is drawn too."""
    scales = {drawn_scale(cell) for cell in STAGE_CELLS}
    if len(scales) != 1:
        raise ValueError(f"the line stages are drawn at different scales: {sorted(scales)}")
    return scales.pop()


def design(variant):
    """Stages and common scale of a variant: drawn, xN (both stages and the sampler at scale N) or a first-round
    output inverter of the drawn stages."""
    if variant.startswith("x"):
        scale = float(variant[1:])
        return scaled_stages(scale), scale
    return VARIANTS[variant], drawn_common()


TRANSISTOR = re.compile(r"^(x\S+)((?:\s+\S+){4})\s+(nfet|pfet)\b(.*)$")


def sampler_netlist(sampler, size, common):
    """The sampler's subcircuits with every width at its size, times the common scale, in fingers of equal width."""
    lines = []
    for path in (SAMPLERS / "hold.sp", SAMPLERS / f"{sampler}.sp"):
        for line in path.read_text().splitlines():
            fields = line.split()
            if fields[:1] == [".subckt"]:
                lines.append(" ".join(field for field in fields if "=" not in field))
                continue
            found = TRANSISTOR.match(line)
            if not found:
                lines.append(line)
                continue
            name, nets, kind, rest = found.groups()
            values = {"width": "0.42", "length": "0.15"}
            values.update(field.split("=", 1) for field in rest.split())
            number = {key: eval(values[key].strip("{}"), {"__builtins__": {}}, {"scale": size})
                      for key in ("width", "length")}
            count, width = fingers_of(kind, number["width"] * common)
            lines.append(f"{name}{nets} {kind} width={width:g} length={number['length']:g} fingers={count}")
    return "\n".join(lines)


def netlists(sampler):
    """Every netlist file that the deck of a sampler is built from."""
    return [schematic(cell) for cell in STAGE_CELLS] + [SAMPLERS / "hold.sp", SAMPLERS / f"{sampler}.sp"]


def netlist_hashes(sampler):
    return {str(path.relative_to(ROOT)): hashlib.sha256(path.read_bytes()).hexdigest() for path in netlists(sampler)}


def hash_line(hashes):
    return "sha256 " + ", ".join(f"{name} {digest}" for name, digest in hashes.items())


def deck(corner, sampler, scale, code, stages=STAGES, wire=WIRE_FF, common=None):
    pdk = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    common = drawn_common() if common is None else common
    return f"""mismatch budget, sampler {sampler} at scale {scale}, common scale {common:g}, driven by the line stages

.lib {pdk} {corner['process']}_mm
.param vdd={corner['vdd']:.2f}
.temp {corner['temp']}
.param code={code}
.csparam vdd={{vdd}}

* junction area and perimeter of a finger with 0.26 um of diffusion each side
.param diffusion=0.26

* The fingers of a device are one instance with m and the kit's mult, which scale its current and its mismatch
* spread as that many fingers of the same bin would, at the cost of one device in the simulation.
.subckt nfet d g s b width=0.42 length=0.15 fingers=1
xm d g s b sky130_fd_pr__{MODELS['nfet']} w={{width}} l={{length}} mult={{fingers}} m={{fingers}}
+ ad={{width*diffusion}} as={{width*diffusion}} pd={{2*(width+diffusion)}} ps={{2*(width+diffusion)}}
.ends

.subckt pfet d g s b width=0.42 length=0.15 fingers=1
xm d g s b sky130_fd_pr__{MODELS['pfet']} w={{width}} l={{length}} mult={{fingers}} m={{fingers}}
+ ad={{width*diffusion}} as={{width*diffusion}} pd={{2*(width+diffusion)}} ps={{2*(width+diffusion)}}
.ends

{stage_subckt("ans_trimdelay_1", stages)}

{stage_subckt("ans_delay_1", stages)}

{sampler_netlist(sampler, scale, common)}

vpwr vpwr 0 {{vdd}}
vt0 t0 0 {{vdd*(code-2*floor(code/2))}}
vt1 t1 0 {{vdd*(floor(code/2)-2*floor(code/4))}}
vt2 t2 0 {{vdd*floor(code/4)}}

* STOP pulses once while START is low, so the sampler holds a 0 before the edges under test
vstart start 0 pwl({start_wave(corner['vdd'], 0.0)})
vstop stop 0 pwl({stop_wave(corner['vdd'], 0.0)})

* slow line, tap d
xs0 start t0 t1 t2 0 0 vpwr vpwr ds ans_trimdelay_1
xs1 ds t0 t1 t2 0 0 vpwr vpwr d ans_trimdelay_1
xs2 d_stage t0 t1 t2 0 0 vpwr vpwr dn ans_trimdelay_1
vd_stage d d_stage 0
cds ds 0 {wire}f
cd d 0 {wire}f
cdn dn 0 {wire + 2}f

* fast line, tap clk
xf0 stop 0 0 vpwr vpwr cs ans_delay_1
xf1 cs 0 0 vpwr vpwr clk ans_delay_1
xf2 clk_stage 0 0 vpwr vpwr cn ans_delay_1
vclk_stage clk clk_stage 0
ccs cs 0 {wire}f
cclk clk 0 {wire}f
ccn cn 0 {wire + 2}f

* the samplers of the tap and of the tap before it
* zero-volt sources count the charge that each input draws from its tap
xsampler clk_pin d_pin q 0 0 vpwr vpwr {sampler}
vd_pin d d_pin 0
vclk_pin clk clk_pin 0
xds cs ds qs 0 0 vpwr vpwr {sampler}

.end
"""


class Spice(Session):
    """The bench's ngspice session, with the supply of its corner and the draw that its circuit holds."""

    def __init__(self, text, folder, vdd):
        # the committed samples were drawn under ngspice's own parameter rules, so the kit's HSPICE rules stay off
        super().__init__(text, folder, init=["set num_threads=1"])
        self.vdd = vdd
        self.state = None


def charges(skew_ps):
    """Charge drawn from each tap over its rising edge under test, for the input capacitance in fF."""
    windows = {"d": START, "clk": START + skew_ps * 1e-3}
    return [f"meas tran {node}_{load} integ i(v{node}_{load}) from={windows[node]:.4f}n to={windows[node] + 0.6:.4f}n"
            for node in ("d", "clk") for load in ("pin", "stage")]


def start_wave(vdd, shift_ps):
    edge = START * 1000 + shift_ps
    return f"0p 0 {edge:.4f}p 0 {edge + 20:.4f}p {vdd}"


def transient(spice, seed, skew_ps, code=None, extra=(), shift_ps=0.0):
    commands = []
    if (seed, code, extra) != spice.state:
        if code is not None:
            commands.append(f"alterparam code={code}")
        if seed is None:
            commands.append("alterparam mismatch_factor=0")
        else:
            commands += ["alterparam mismatch_factor=1", f"setseed {seed}"]
        commands += ["reset", *extra]
        spice.state = (seed, code, extra)
    end = START + SETTLE
    commands += ["destroy all",
                 f"alter @vstart[pwl] = [ {start_wave(spice.vdd, shift_ps)} ]",
                 f"alter @vstop[pwl] = [ {stop_wave(spice.vdd, skew_ps)} ]",
                 f"tran 1p {end}n 0 {MAX_STEP}p",
                 "let half = vdd/2",
                 "meas tran t_d when v(d)=half rise=1",
                 "meas tran t_clk when v(clk)=half rise=2",
                 "meas tran slow trig v(ds) val=half rise=1 targ v(d) val=half rise=1",
                 "meas tran fast trig v(cs) val=half rise=2 targ v(clk) val=half rise=2",
                 f"meas tran q find v(q) at={end - 0.01}n",
                 *charges(skew_ps),
                 "echo result $&t_d $&t_clk $&slow $&fast $&q $&half $&d_pin $&clk_pin $&d_stage $&clk_stage"]
    for line in spice.run(commands):
        fields = line.split()
        if fields[:1] == ["result"]:
            try:
                values = [float(value) for value in fields[1:]]
            except ValueError:
                break
            if len(values) != 10 or not all(math.isfinite(value) for value in values):
                break
            t_d, t_clk, slow, fast, q, half, *charge = values
            loads = dict(zip(("d_pin", "clk_pin", "d_stage", "clk_stage"), (value / spice.vdd * 1e15 for value in charge)))
            return {"interval": (t_d - t_clk) * 1e12, "slow": slow * 1e12, "fast": fast * 1e12, "q": q > half,
                    "skew": skew_ps, "loads": loads}
    raise RuntimeError(f"no result for seed {seed} at skew {skew_ps} ps, see {spice.log.name}")


def threshold(spice, seed, centre, code=None, width=BRACKET, extra=(), shift_ps=0.0):
    """Bisects the skew of STOP against START at which Q turns from 0 to 1."""
    # the window moves towards the threshold, never back into STOP's first pulse
    low, high = centre - width, centre + width
    for attempt in range(4):
        below = transient(spice, seed, low, code, extra, shift_ps)
        above = transient(spice, seed, high, code, extra, shift_ps)
        if not below["q"] and above["q"]:
            break
        if below["q"] and not above["q"]:
            raise RuntimeError(f"seed {seed}: Q is 1 at {low:.1f} and 0 at {high:.1f} ps of skew")
        low, high = (high, high + 2 * width) if not above["q"] else (low - 2 * width, low)
    else:
        raise RuntimeError(f"seed {seed}: Q does not turn from 0 to 1 within {4 * 2 * width:.0f} ps of skew "
                           f"around {centre:.1f} ps")

    while high - low > RESOLUTION:
        middle = (low + high) / 2
        point = transient(spice, seed, middle, code, extra, shift_ps)
        if point["q"]:
            high, above = middle, point
        else:
            low = middle

    # the interval at the pins is the skew less a constant of the sample
    skew = (low + high) / 2
    return {"offset": above["interval"] + above["skew"] - skew, "skew": skew,
            "slow": above["slow"], "fast": above["fast"], "loads": above["loads"]}


def job_folder(*parts):
    return BUILD / "_".join(str(part) for part in parts)


def nominal(corner_name, sampler, scale, variant="drawn", stages=None, common=None, wire=WIRE_FF):
    """LSB and threshold at every trim code with mismatch off, and the code nearest the target LSB."""
    corner = corners()[corner_name]
    if stages is None:
        stages, common = design(variant)
    spice = Spice(deck(corner, sampler, scale, 0, stages, wire, common),
                  job_folder(sampler, scale, corner_name, variant, "nominal"), corner["vdd"])
    try:
        codes = {}
        centre = 0.0
        for code in range(8):
            point = threshold(spice, None, centre, code, width=100.0)
            centre = point["skew"]
            codes[code] = point
    finally:
        spice.close()
    lsb = {code: point["slow"] - point["fast"] for code, point in codes.items()}
    selected = min(lsb, key=lambda code: (abs(lsb[code] - TARGET_LSB), code))
    return {"corner": corner_name, "sampler": sampler, "scale": scale, "variant": variant, "common": common,
            "code": selected, "lsb": lsb,
            "span": lsb[0] - lsb[7], "fast": codes[selected]["fast"], "slow": codes[selected]["slow"],
            "offset": codes[selected]["offset"], "skew": codes[selected]["skew"], "loads": codes[selected]["loads"]}


def samples(corner_name, sampler, scale, reference, seeds, wire=WIRE_FF, fixed=None, label="samples"):
    corner = corners()[corner_name]
    variant = reference["variant"]
    stages, common = design(variant)
    folder = job_folder(sampler, scale, corner_name, variant, label, seeds[0])
    spice = Spice(deck(corner, sampler, scale, reference["code"], stages, wire, common), folder, corner["vdd"])
    rows = []
    try:
        extra = ()
        if fixed is not None:
            extra = tuple(f"alter @{path}[delvto] = {value}" for path, value in fixed.items())
        for seed in seeds:
            point = threshold(spice, seed, reference["skew"], reference["code"], extra=extra)
            rows.append({"seed": seed, "offset_ps": point["offset"],
                         "step_error_ps": point["slow"] - point["fast"] - reference["lsb"][reference["code"]],
                         "slow_ps": point["slow"], "fast_ps": point["fast"], "skew_ps": point["skew"]})
    finally:
        spice.close()
    return rows


def subckt_body(text, name):
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            inside = True
        elif fields[:1] == [".ends"]:
            inside = False
        elif inside:
            yield line, fields


def subckt_devices(text, name, where="sampler netlist"):
    """(instance, type, group) of every transistor in subcircuit name, groups named by the comment above them."""
    devices, group, comment = [], "", False
    for line, fields in subckt_body(text, name):
        if line.startswith("*"):
            # a comment block names the group below it by its first line
            if not comment:
                group = line.lstrip("* ").strip()
        elif fields and fields[0].startswith("x"):
            model = next((field for field in fields[1:] if field in ("nfet", "pfet", "hold")), "")
            if model == "hold":
                devices += [(f"{fields[0]}.{instance}", kind, f"hold, {label}")
                            for instance, kind, label in subckt_devices(text, "hold", where)]
            elif model:
                devices.append((fields[0], model, group))
            else:
                raise ValueError(f"{where}: no transistor type in '{line}'")
        comment = line.startswith("*")
    if not devices:
        raise ValueError(f"{where}: no transistors in {name}")
    return devices


def device_groups(sampler, scale, variant="drawn"):
    """Model path of every transistor in the bench, by group."""
    stages, common = design(variant)
    groups = {}
    for instance, kind, group in subckt_devices(sampler_netlist(sampler, scale, common), sampler):
        groups.setdefault(f"sampler, {group}", []).append(f"m.xsampler.{instance}.xm.msky130_fd_pr__{MODELS[kind]}")
        groups.setdefault("sampler of the tap before", []).append(f"m.xds.{instance}.xm.msky130_fd_pr__{MODELS[kind]}")
    for line, prefix, cell in (("slow", "xs", "ans_trimdelay_1"), ("fast", "xf", "ans_delay_1")):
        for index in range(3):
            for device, kind, *_ in stages[cell].devices:
                key = f"{line} line, tap stage" if index == 1 else f"{line} line, other stages"
                groups.setdefault(key, []).append(f"m.{prefix}{index}.x{device}.xm.msky130_fd_pr__{MODELS[kind]}")
    return groups


def nominal_thresholds(spice, paths):
    """delvto of every transistor with mismatch off: the corner's own shift."""
    spice.state = None
    lines = spice.run(["alterparam mismatch_factor=0", "reset"] + [f"print @{path}[delvto]" for path in paths])
    values = {}
    for line in lines:
        match = re.match(r"\s*@(\S+)\[delvto\] = (\S+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [path for path in paths if path not in values]
    if missing:
        raise RuntimeError(f"no delvto for {missing[0]} and {len(missing) - 1} more, see {spice.log.name}")
    return values


def with_fingers(device, fingers, stages=STAGES):
    return {cell: stage._replace(devices=[(row[0], row[1], fingers, *row[3:]) if row[0] == device else row
                                          for row in stage.devices])
            for cell, stage in stages.items()}


def with_length(stages, device, length):
    return {cell: stage._replace(devices=[(*row[:4], length, *row[5:]) if row[0] == device else row
                                          for row in stage.devices])
            for cell, stage in stages.items()}


# output inverter sizes tried against the sampler's load
VARIANTS = {"drawn": STAGES, "mp2x3": with_fingers("mp2", 3), "mp2x1": with_fingers("mp2", 1)}

CANDIDATES = [("tgff", 1), ("tgff", 2), ("saff", 1), ("saff", 2), ("arbiter", 1), ("arbiter", 2),
              ("arbinv", 1), ("arbinv", 2)]


def parallel(function, jobs, workers):
    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(lambda job: function(*job), jobs))


def sample_runs(designs, count, workers, chunk=10):
    """Nominal runs first, then the samples of every design in chunks of seeds, one ngspice process a chunk."""
    references = parallel(lambda corner, sampler, scale, variant: nominal(corner, sampler, scale, variant),
                          designs, workers)
    seeds = list(range(1, count + 1))
    jobs = [(reference, seeds[first:first + chunk]) for reference in references for first in range(0, count, chunk)]
    chunks = parallel(lambda reference, part: samples(reference["corner"], reference["sampler"], reference["scale"],
                                                      reference, part), jobs, workers)
    results = []
    for reference in references:
        rows = [row for (owner, _), part in zip(jobs, chunks) if owner is reference for row in part]
        results.append(summarise(reference, rows))
    return results


def summarise(reference, rows):
    offsets = [row["offset_ps"] for row in rows]
    steps = [row["step_error_ps"] for row in rows]
    lsb = reference["lsb"][reference["code"]]
    return {**reference, "rows": rows, "samples": len(rows), "lsb_ps": lsb,
            "offset_mean": statistics.fmean(offsets), "offset_sigma": statistics.stdev(offsets),
            "step_sigma": statistics.stdev(steps), "step_sigma_lsb": statistics.stdev(steps) / lsb}


def group_runs(corner_name, sampler, scale, count, workers, chunk=10, variant="drawn"):
    """Offset spread with mismatch on only in one group of transistors at a time."""
    reference = nominal(corner_name, sampler, scale, variant)
    corner = corners()[corner_name]
    groups = device_groups(sampler, scale, variant)
    stages, common = design(variant)
    spice = Spice(deck(corner, sampler, scale, reference["code"], stages, common=common),
                  job_folder(sampler, scale, corner_name, variant, "delvto"), corner["vdd"])
    try:
        values = nominal_thresholds(spice, [path for paths in groups.values() for path in paths])
    finally:
        spice.close()

    seeds = list(range(1, count + 1))
    jobs = []
    for index, name in enumerate(groups):
        fixed = {path: values[path] for other, paths in groups.items() if other != name for path in paths}
        for first in range(0, count, chunk):
            jobs.append((name, fixed, seeds[first:first + chunk], f"group{index}"))
    chunks = parallel(lambda name, fixed, part, label: samples(corner_name, sampler, scale, reference, part,
                                                               fixed=fixed, label=label), jobs, workers)
    results = []
    for name in groups:
        rows = [row for job, part in zip(jobs, chunks) if job[0] == name for row in part]
        results.append({**summarise(reference, rows), "group": name, "devices": len(groups[name])})
    return reference, results


def device_sizes(sampler, scale, common=1.0):
    """Finger width, length and fingers in um of every transistor of the sampler, by model path."""
    sizes = {}
    text = sampler_netlist(sampler, scale, common)
    for name, prefix in ((sampler, "xsampler."), ("hold", "xsampler.xhold.")):
        for line, fields in subckt_body(text, name):
            kind = next((field for field in fields if field in ("nfet", "pfet")), None)
            if not fields or not fields[0].startswith("x") or kind is None:
                continue
            values = dict(field.split("=", 1) for field in fields if "=" in field)
            sizes[f"m.{prefix}{fields[0]}.xm.msky130_fd_pr__{MODELS[kind]}"] = (
                kind, float(values["width"]), float(values["length"]), int(values["fingers"]))
    return sizes


def hand_check(corner_name, sampler, scale, group, shift_mv=10.0, variant="drawn"):
    """Offset sigma of one group from each device's sensitivity and the kit's threshold sigma."""
    mismatch = importlib.util.spec_from_file_location("stage_mismatch", ROOT / "benches" / "stage_mismatch.py")
    module = importlib.util.module_from_spec(mismatch)
    mismatch.loader.exec_module(module)
    constants = module.matching_constants(MODELS)

    reference = nominal(corner_name, sampler, scale, variant)
    corner = corners()[corner_name]
    groups = device_groups(sampler, scale, variant)
    stages, common = design(variant)
    sizes = device_sizes(sampler, scale, common)
    spice = Spice(deck(corner, sampler, scale, reference["code"], stages, common=common),
                  job_folder(sampler, scale, corner_name, variant, "hand"), corner["vdd"])
    rows = []
    try:
        values = nominal_thresholds(spice, groups[group])
        for path in groups[group]:
            kind, width, length, fingers = sizes[path]
            sigma = constants[kind] / math.sqrt(width * length * fingers) * 1000
            if kind == "nfet":
                sigma *= module.nfet_factor(width, length)
            moved = []
            for sign in (1, -1):
                extra = (f"alter @{path}[delvto] = {values[path] + sign * shift_mv * 1e-3}",)
                moved.append(threshold(spice, None, reference["skew"], reference["code"], extra=extra)["offset"])
            slope = (moved[0] - moved[1]) / (2 * shift_mv)
            rows.append({"device": path, "slope_ps_per_mv": slope, "sigma_mv": sigma})

        # a later START moves the threshold skew by as much and leaves the interval at the pins
        plain = threshold(spice, None, reference["skew"], reference["code"])
        later = threshold(spice, None, reference["skew"], reference["code"], shift_ps=10.0)
    finally:
        spice.close()
    predicted = math.sqrt(sum((row["slope_ps_per_mv"] * row["sigma_mv"]) ** 2 for row in rows))
    return {"rows": rows, "predicted": predicted, "skew_moved": later["skew"] - plain["skew"],
            "offset_moved": later["offset"] - plain["offset"]}


def with_width(stages, device, width):
    """A device of both stages at this total width, in fingers of equal width."""
    return {cell: stage._replace(devices=[(row[0], row[1], *fingers_of(row[1], width), *row[4:]) if row[0] == device
                                          else row for row in stage.devices])
            for cell, stage in stages.items()}


def changed(stages, item):
    """Stages with the changes of one item, 'DEVICE.l=L' or 'DEVICE.w=W' (total width) joined by commas."""
    for change in item.split(","):
        found = re.fullmatch(r"(\w+)\.([lw])=(\d+(?:\.\d+)?)", change)
        if not found or not any(row[0] == found[1] for stage in stages.values() for row in stage.devices):
            raise ValueError(f"'{change}' is not DEVICE.l=L or DEVICE.w=W of a stage device")
        device, size, value = found[1], found[2], float(found[3])
        stages = with_length(stages, device, value) if size == "l" else with_width(stages, device, value)
    return stages


def trim(designs, items, workers):
    """Nominal LSB of every trim code with other branch sizes, without mismatch."""
    jobs = []
    for corner, sampler, scale, variant in designs:
        base, common = design(variant)
        for item in ["", *items]:
            name = f"{variant}_{item.replace(',', '_')}" if item else variant
            jobs.append((corner, sampler, scale, name, changed(base, item) if item else base, common))
    results = parallel(lambda corner, sampler, scale, name, stages, common: nominal(corner, sampler, scale, name,
                                                                                     stages, common), jobs, workers)
    for (corner, sampler, scale, name, *_), result in zip(jobs, results):
        window = [code for code, lsb in result["lsb"].items() if abs(lsb - TARGET_LSB) <= 0.25 * TARGET_LSB]
        print(f"{name:30} {corner:14} fast {result['fast']:6.1f} ps  LSB " +
              " ".join(f"{result['lsb'][code]:5.1f}" for code in range(8)) +
              f"  span {result['span']:5.1f}  in the window: {window or 'none'}")
    return 0


# bands of the second check
SHIFT_TOLERANCE = 0.1
SIGMA_RATIO = (0.7, 1.4)


def judge(predicted, sampled, skew_moved, offset_moved):
    ratio = predicted / sampled
    return [
        (SIGMA_RATIO[0] <= ratio <= SIGMA_RATIO[1],
         f"offset sigma from sensitivities {predicted:.3f} ps, sampled {sampled:.3f} ps, ratio {ratio:.2f}, "
         f"band {SIGMA_RATIO[0]} to {SIGMA_RATIO[1]}"),
        (abs(skew_moved - 10.0) <= SHIFT_TOLERANCE,
         f"START 10 ps later moves the threshold skew by {skew_moved:+.3f} ps, expected +10 +- {SHIFT_TOLERANCE}"),
        (abs(offset_moved) <= SHIFT_TOLERANCE,
         f"and the offset at the pins by {offset_moved:+.3f} ps, expected 0 +- {SHIFT_TOLERANCE}"),
    ]


def check(corner_name, sampler, scale, variant="drawn"):
    """The largest group of the last groups run, predicted from its devices' sensitivities."""
    path = BUILD / "groups.json"
    if not path.is_file():
        sys.exit(f"mismatch_budget: {path} not found, run groups first")
    results = json.loads(path.read_text())["results"]
    results = [result for result in results if (result["corner"], result["sampler"], result["scale"],
                                                result["variant"]) == (corner_name, sampler, scale, variant)]
    if not results:
        sys.exit(f"mismatch_budget: {path} holds no groups of {sampler} at scale {scale:g}, {variant}, at {corner_name}")
    largest = max(results, key=lambda result: result["offset_sigma"])
    hand = hand_check(corner_name, sampler, scale, largest["group"], variant=variant)

    print(f"group '{largest['group']}' at {corner_name}, {largest['samples']} samples")
    for row in hand["rows"]:
        print(f"  {row['device']:50} {row['slope_ps_per_mv']:+8.4f} ps/mV x {row['sigma_mv']:5.2f} mV")
    checks = judge(hand["predicted"], largest["offset_sigma"], hand["skew_moved"], hand["offset_moved"])
    for passed, message in checks:
        print(f"{'pass' if passed else 'FAIL'}: {message}")
    return 0 if all(passed for passed, _ in checks) else 1


# the sampler's input load on each tap at common scale 1; the budget grows with the stages that drive it
LOAD_BUDGET_FF = 4.5


def over_budget(result):
    """Inputs whose load on the tap exceeds the budget at the result's common scale."""
    budget = LOAD_BUDGET_FF * result["common"]
    return [pin for pin in ("d_pin", "clk_pin") if result["loads"][pin] > budget]


def table(results):
    lines = [f"{'sampler':8} {'scale':>5} {'stage':8} {'corner':14} {'code':>4} {'LSB':>6} {'span':>6} {'fast':>6} "
             f"{'D':>5} {'CLK':>5} {'budget':>6} {'offset':>7} {'sigma':>6} {'step':>6} {'step':>6}",
             f"{'':8} {'':5} {'':8} {'':14} {'':4} {'ps':>6} {'ps':>6} {'ps':>6} {'fF':>5} {'fF':>5} {'fF':>6} "
             f"{'ps':>7} {'ps':>6} {'ps':>6} {'LSB':>6}"]
    for result in results:
        loads = result["loads"]
        lines.append(f"{result['sampler']:8} {result['scale']:5g} {result['variant']:8} {result['corner']:14} "
                     f"{result['code']:4d} {result['lsb_ps']:6.2f} {result['span']:6.2f} {result['fast']:6.1f} "
                     f"{loads['d_pin']:5.2f} {loads['clk_pin']:5.2f} {LOAD_BUDGET_FF * result['common']:6.2f} "
                     f"{result['offset_mean']:7.2f} {result['offset_sigma']:6.2f} "
                     f"{result['step_sigma']:6.2f} {result['step_sigma_lsb']:6.3f}"
                     + (" over budget" if over_budget(result) else ""))
    return "\n".join(lines)


def sample_header(result, hashes, run):
    return [hash_line(hashes),
            f"mismatch budget, corner {result['corner']}, sampler {result['sampler']} at scale {result['scale']:g}, "
            f"stages and sampler at common scale {result['common']:g}, trim code {result['code']}, schematic level",
            f"written by benches/mismatch_budget.py run, {run}"]


def sample_file(common, corner):
    return f"mismatch_budget_x{common:g}_{corner}.csv"


def committed_files():
    """The sample files of the drawn design at every corner, from the project's root."""
    return [str((REPORTS / sample_file(drawn_common(), corner)).relative_to(ROOT)) for corner in corners()]


def write_samples(result, path, header):
    with open(path, "w") as output:
        for line in header:
            output.write(f"# {line}\n")
        output.write(f"# lsb_ps {result['lsb_ps']:.3f}\n")
        output.write("sample,seed,step_error_ps,offset_ps,slow_ps,fast_ps\n")
        for index, row in enumerate(result["rows"]):
            output.write(f"{index},{row['seed']},{row['step_error_ps']:.4f},{row['offset_ps']:.4f},"
                         f"{row['slow_ps']:.4f},{row['fast_ps']:.4f}\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("command", choices=["rank", "run", "groups", "check", "trim", "files"])
    parser.add_argument("--change", action="append", metavar="DEVICE.l=L,DEVICE.w=W",
                        help="trim: branch sizes to try, repeatable")
    parser.add_argument("--variant", action="append", choices=list(VARIANTS))
    parser.add_argument("--scale", action="append", type=float,
                        help="common scale of both stages and the sampler, repeatable (default: as drawn)")
    parser.add_argument("--sampler", action="append", help="name or name:scale, repeatable")
    parser.add_argument("--samples", type=int)
    parser.add_argument("--corner", action="append")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    parser.add_argument("--scale-only", action="store_true", help="files: the drawn scale alone")
    arguments = parser.parse_args()
    if arguments.command == "files":
        print(f"{drawn_common():g}" if arguments.scale_only else " ".join(committed_files()))
        return 0
    if "PDK_ROOT" not in os.environ:
        sys.exit("mismatch_budget: PDK_ROOT is not set")

    started = datetime.now(timezone.utc)
    chosen = CANDIDATES
    if arguments.sampler:
        chosen = [(item.split(":")[0], float(item.split(":")[1]) if ":" in item else 1) for item in arguments.sampler]
    names = arguments.corner or list(corners())
    count = arguments.samples or (SAMPLES if arguments.command == "run" else RANKING_SAMPLES)
    variants = (arguments.variant or []) + [f"x{scale:g}" for scale in arguments.scale or []]
    designs = [(corner, sampler, scale, variant) for sampler, scale in chosen for corner in names
               for variant in variants or ["drawn"]]
    if arguments.command in ("groups", "check") and len(designs) != 1:
        sys.exit(f"mismatch_budget: {arguments.command} takes one sampler, one corner and one scale")
    if arguments.command == "check":
        return check(*designs[0])
    if arguments.command == "trim":
        return trim(designs, arguments.change or [], arguments.workers)
    hashes = {sampler: netlist_hashes(sampler) for _, sampler, _, _ in designs}
    if arguments.command == "groups":
        reference, results = group_runs(*designs[0][:3], count, arguments.workers, variant=designs[0][3])
    else:
        results = sample_runs(designs, count, arguments.workers)
    minutes = (datetime.now(timezone.utc) - started).total_seconds() / 60

    # every ngspice process reads the sampler files again, so an edit during the run would mix two circuits
    for sampler, before in hashes.items():
        changed = [name for name, digest in netlist_hashes(sampler).items() if digest != before[name]]
        if changed:
            sys.exit(f"mismatch_budget: {', '.join(changed)} changed during the run, nothing written")

    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    version = next((line.strip("* ").split(" : ")[0] for line in version.splitlines() if "ngspice-" in line), "ngspice")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    if subprocess.run(["git", "status", "--porcelain", "benches", "cells"], cwd=ROOT, capture_output=True,
                      text=True).stdout.strip():
        commit += " with uncommitted changes"
    run = f"{started:%Y-%m-%d %H:%M} UTC, commit {commit}, {version}, {count} samples, {minutes:.1f} min"
    print(run)
    print(table(results))
    if arguments.command == "groups":
        total = sum(result["offset_sigma"] ** 2 for result in results)
        print()
        print(f"{'group':60} {'devices':>7} {'sigma ps':>8} {'share':>6}")
        for result in sorted(results, key=lambda result: -result["offset_sigma"]):
            print(f"{result['group'][:60]:60} {result['devices']:7d} {result['offset_sigma']:8.2f} "
                  f"{result['offset_sigma'] ** 2 / total:6.1%}")
        print(f"{'root sum of squares':60} {'':7} {math.sqrt(total):8.2f}")

    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / f"{arguments.command}.json").write_text(json.dumps({"run": run, "results": results}, indent=1))
    if arguments.command == "run":
        for result in results:
            path = REPORTS / sample_file(result["common"], result["corner"])
            write_samples(result, path, sample_header(result, hashes[result["sampler"]], run))
            print(f"wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
