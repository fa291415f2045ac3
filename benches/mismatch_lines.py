#!/usr/bin/env python3
import argparse
import json
import math
import random
import re
import statistics
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "anstick.limits.toml"

SLICES = 16
LINES = 2000
POOLS = 20
SEED = 1
PERCENTILE = 95
FIGURES = {"dnl_lsb": "tdc_dnl", "inl_lsb": "tdc_inl"}
COLUMNS = ("step_error_ps", "offset_ps")

# float() also takes nan, inf and 1_000, none of which a bench writes
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class InputError(Exception):
    pass


class Samples(NamedTuple):
    lsb_ps: float
    steps: list
    offsets: list


def number(text, where):
    text = text.strip()
    if not NUMBER.fullmatch(text):
        raise InputError(f"{where}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise InputError(f"{where}: '{text}' is out of range")
    return value


def read_samples(path):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: {error}") from None
    if not text.strip():
        raise InputError(f"{path}: empty file")

    lsb_ps = None
    header = None
    steps, offsets = [], []
    for index, line in enumerate(text.splitlines(), start=1):
        where = f"{path}:{index}"
        stripped = line.strip()
        if not stripped:
            continue

        # comments and the lsb_ps line
        if stripped.startswith("#"):
            words = stripped[1:].split()
            if words and words[0] == "lsb_ps":
                if lsb_ps is not None:
                    raise InputError(f"{where}: second lsb_ps line")
                if len(words) != 2:
                    raise InputError(f"{where}: expected '# lsb_ps <number>'")
                lsb_ps = number(words[1], where)
                if lsb_ps <= 0:
                    raise InputError(f"{where}: lsb_ps must be positive")
            continue

        # header
        fields = [field.strip() for field in line.split(",")]
        if header is None:
            if len(set(fields)) != len(fields):
                raise InputError(f"{where}: a column is named twice")
            for name in COLUMNS:
                if name not in fields:
                    raise InputError(f"{where}: no {name} column")
            header = fields
            columns = [fields.index(name) for name in COLUMNS]
            continue

        # sample rows
        if len(fields) != len(header):
            raise InputError(f"{where}: {len(fields)} fields, the header has {len(header)}")
        steps.append(number(fields[columns[0]], where))
        offsets.append(number(fields[columns[1]], where))

    if lsb_ps is None:
        raise InputError(f"{path}: no '# lsb_ps <number>' line")
    if not steps:
        raise InputError(f"{path}: no sample rows")
    return Samples(lsb_ps, steps, offsets)


def read_limits(path=LIMITS):
    try:
        with open(path, "rb") as file:
            table = tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{path}: {error}") from None
    limits = {}
    for figure, name in FIGURES.items():
        rows = [row for row in table.get("spec", []) if row.get("name") == name]
        limit = rows[0].get("max") if len(rows) == 1 else None
        if isinstance(limit, bool) or not isinstance(limit, (int, float)):
            raise InputError(f"{path}: expected one [[spec]] row named {name} with a max")
        limits[figure] = float(limit)
    return limits


def line_thresholds(lsb_ps, steps, offsets):
    if len(steps) != len(offsets) - 1:
        raise ValueError("a line takes one step error fewer than offsets")
    thresholds = [offsets[0]]
    total = 0.0
    for index, (step, offset) in enumerate(zip(steps, offsets[1:]), start=1):
        total += step
        thresholds.append(index * lsb_ps + total + offset)
    return thresholds


def line_errors(thresholds):
    lsb = (thresholds[-1] - thresholds[0]) / (len(thresholds) - 1)

    # the end thresholds out of order leave no LSB to measure in, so the line counts as unbounded
    if lsb <= 0:
        return math.inf, math.inf

    dnl = max(abs((high - low) / lsb - 1) for low, high in zip(thresholds, thresholds[1:]))
    inl = max(abs((threshold - thresholds[0]) / lsb - index) for index, threshold in enumerate(thresholds))
    return dnl, inl


def percentile(values, q):
    if not values or not 0 < q <= 100:
        raise ValueError("percentile needs values and 0 < q <= 100")
    ordered = sorted(values)
    rank = max(1, math.ceil(q * len(ordered) / 100))
    return ordered[rank - 1]


def build_lines(lsb_ps, steps, offsets, lines, generator, slices=SLICES):
    errors = []
    for _ in range(lines):
        thresholds = line_thresholds(lsb_ps, generator.choices(steps, k=slices - 1), generator.choices(offsets, k=slices))
        errors.append(line_errors(thresholds))
    return errors


def study(samples, lines=LINES, pools=POOLS, seed=SEED, q=PERCENTILE):
    generator = random.Random(seed)
    nominal = line_errors(line_thresholds(samples.lsb_ps, [0.0] * (SLICES - 1), [0.0] * SLICES))
    errors = build_lines(samples.lsb_ps, samples.steps, samples.offsets, lines, generator)

    # resampled pools
    rows = list(zip(samples.steps, samples.offsets))
    spread = [[], []]
    for _ in range(pools):
        pool = generator.choices(rows, k=len(rows))
        pool_errors = build_lines(samples.lsb_ps, [row[0] for row in pool], [row[1] for row in pool], lines, generator)
        for column in (0, 1):
            spread[column].append(percentile([error[column] for error in pool_errors], q))

    figures = {}
    for column, figure in enumerate(FIGURES):
        values = [error[column] for error in errors]
        figures[figure] = {
            "nominal": nominal[column],
            "value": percentile(values, q),
            "worst": max(values),
            "pool_min": min(spread[column]),
            "pool_max": max(spread[column]),
            "pool_sd": statistics.stdev(spread[column]),
        }
    return figures


def spread_factor(slices=SLICES, q=PERCENTILE):
    """The q-th percentile of the largest of slices - 1 independent unit normal step errors, in sigmas."""
    return statistics.NormalDist().inv_cdf((1 + (q / 100) ** (1 / (slices - 1))) / 2)


# the stage's share of the budget over its sampled step sigma, for the spread of signoff's own smaller samples
STAGE_MARGIN = 1.1


def shares(samples, budget, margin=STAGE_MARGIN):
    """Step and offset sigma in LSB, the DNL that they predict, and the shares of the budget.

    The stages are drawn, so the step takes its sampled sigma with a margin and the sampler's offset the rest.
    A threshold moves by its own sampler offset and its neighbour's, so the offset counts twice in every step.
    """
    step = statistics.stdev(samples.steps) / samples.lsb_ps
    offset = statistics.stdev(samples.offsets) / samples.lsb_ps
    factor = spread_factor()
    step_share = step * margin
    left = (budget / factor) ** 2 - step_share ** 2
    if left <= 0:
        raise InputError(f"the step alone, {step_share:.4f} LSB with its margin, spends the {budget:g} LSB budget")
    return {"step_sigma_lsb": step, "offset_sigma_lsb": offset,
            "predicted_dnl_lsb": factor * math.sqrt(step ** 2 + 2 * offset ** 2),
            "step_share_lsb": step_share, "offset_share_lsb": math.sqrt(left / 2)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="DNL and INL of converter lines built from mismatch samples")
    parser.add_argument("files", nargs="+", metavar="FILE")
    parser.add_argument("--lines", type=int, default=LINES)
    parser.add_argument("--pools", type=int, default=POOLS)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--json", metavar="OUT")
    arguments = parser.parse_args(argv)
    if arguments.lines < 1:
        parser.error("--lines must be at least 1")
    if arguments.pools < 2:
        parser.error("--pools must be at least 2 for a standard deviation")

    # inputs, every fault reported before any line is built
    faults = []
    try:
        limits = read_limits()
    except InputError as error:
        faults.append(str(error))
    corners = {}
    for path in arguments.files:
        try:
            corners[path] = read_samples(path)
        except InputError as error:
            faults.append(str(error))
    if faults:
        for fault in faults:
            print(f"mismatch_lines: {fault}", file=sys.stderr)
        return 1

    # figures
    results = []
    for path, samples in corners.items():
        figures = study(samples, arguments.lines, arguments.pools, arguments.seed)
        for figure, row in figures.items():
            row["limit"] = limits[figure]
            row["pass"] = row["value"] <= limits[figure]
        # a step that spends the budget leaves no shares, and the figures are still reported
        try:
            share, spent = shares(samples, limits["dnl_lsb"]), None
        except InputError as error:
            share, spent = None, str(error)
        results.append({"path": str(path), "lsb_ps": samples.lsb_ps, "samples": len(samples.steps), **figures,
                        "shares": share, "spent": spent})
    passed = all(result[figure]["pass"] for result in results for figure in FIGURES)
    passed = passed and all(result["shares"] is not None for result in results)

    # report
    print(f"{arguments.lines} lines of {SLICES} slices, seed {arguments.seed}, {PERCENTILE}th percentile by nearest rank, "
          f"spread over {arguments.pools} resampled pools")
    for result in results:
        print()
        print(f"{result['path']}: lsb {result['lsb_ps']:g} ps, {result['samples']} samples")
        print(f"  {'figure':8} {'limit':>6} {'nominal':>8} {'p' + str(PERCENTILE):>7} {'worst':>7} "
              f"{'pool min':>9} {'pool max':>9} {'pool sd':>8}")
        for figure in FIGURES:
            row = result[figure]
            print(f"  {figure:8} {row['limit']:6.2f} {row['nominal']:8.3f} {row['value']:7.3f} {row['worst']:7.3f} "
                  f"{row['pool_min']:9.3f} {row['pool_max']:9.3f} {row['pool_sd']:8.3f}  {'pass' if row['pass'] else 'FAIL'}")
        share = result["shares"]
        if share is None:
            print(f"  FAIL: {result['spent']}")
            continue
        print(f"  sigma of step {share['step_sigma_lsb']:.4f} LSB, of offset {share['offset_sigma_lsb']:.4f} LSB, "
              f"{spread_factor():.3f} x sqrt(step^2 + 2 offset^2) = {share['predicted_dnl_lsb']:.3f} LSB")
        print(f"  shares of the {limits['dnl_lsb']:g} LSB budget, the step's with a margin of {STAGE_MARGIN:g}: "
              f"step {share['step_share_lsb']:.4f} LSB "
              f"({share['step_share_lsb'] * result['lsb_ps']:.3f} ps), offset {share['offset_share_lsb']:.4f} LSB "
              f"({share['offset_share_lsb'] * result['lsb_ps']:.3f} ps)")

    if arguments.json:
        report = {"written_by": "benches/mismatch_lines.py", "lines": arguments.lines, "slices": SLICES, "pools": arguments.pools, "seed": arguments.seed,
                  "percentile": PERCENTILE, "method": "nearest rank", "limits": limits, "files": results, "pass": passed}
        Path(arguments.json).write_text(json.dumps(report, indent=2) + "\n")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
