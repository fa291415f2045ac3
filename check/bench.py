#!/usr/bin/env python3
"""Runs branch and bound and CP-SAT on every instance in one run and writes the comparison."""
import argparse
import datetime
import json
import os
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cpsat_check  # noqa: E402


def git_commit():
    run = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    state = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True)
    if run.returncode != 0:
        return "no commit"
    return run.stdout.strip() + (" with uncommitted changes" if state.stdout.strip() else "")


def measure(name, anstick_args, out, conflicts, seed):
    started = time.perf_counter()
    run = subprocess.run(anstick_args + ["--json", str(out)], capture_output=True, text=True)
    wall = time.perf_counter() - started
    if run.returncode != 0:
        raise RuntimeError(f"{name}: anstick failed: {run.stderr.strip()}")
    data = json.loads(out.read_text())
    _, graphs, pairs, optimum = cpsat_check.read_instance(out)
    started = time.perf_counter()
    cpsat = cpsat_check.solve(graphs, pairs, conflicts, seed)
    cpsat_wall = time.perf_counter() - started
    if cpsat["status"] != "OPTIMAL" or cpsat["optimum"] != optimum:
        raise RuntimeError(f"{name}: CP-SAT gives {cpsat['status']} {cpsat['optimum']}, branch and bound {optimum}")
    return {
        "name": name,
        "pairs": len(pairs),
        "optimum": optimum,
        "guess": data.get("initial_guess"),
        "to_optimum": data["nodes_to_optimum"],
        "to_proof": data["nodes_to_proof"],
        "bnb_seconds": data["seconds"],
        "bnb_wall": wall,
        "cpsat_seconds": cpsat["seconds"],
        "cpsat_wall": cpsat_wall,
        "conflicts": cpsat["conflicts"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--anstick", required=True)
    parser.add_argument("--rules", required=True)
    parser.add_argument("--cells", nargs="*", default=[])
    parser.add_argument("--cases", nargs="*", default=[])
    parser.add_argument("--out", required=True)
    parser.add_argument("--work", default="build/bench")
    parser.add_argument("--conflicts", type=int, default=100000)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    rows = []
    try:
        for cell in args.cells:
            rows.append(measure(cell, [args.anstick, "compact", f"cells/{cell}/{cell}.stk", "--rules", args.rules],
                                work / f"{cell}.json", args.conflicts, args.seed))
        for case in args.cases:
            name = Path(case).stem
            rows.append(measure(name, [args.anstick, "solve", case], work / f"{name}.json", args.conflicts, args.seed))
    except (RuntimeError, cpsat_check.InstanceError, KeyError) as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1

    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [
        "# Compactor benchmark",
        "",
        f"Made by `make bench` (check/bench.py) on {stamp}, commit {git_commit()}, on a machine with "
        f"{os.cpu_count()} cores. Branch and bound is anstick's own search; CP-SAT is OR-Tools with one worker, "
        f"seed {args.seed} and a limit of {args.conflicts} conflicts. Both solve the same instance, written by anstick, "
        "in the same run. Seconds are the solvers' own; the ratio is branch and bound over CP-SAT. "
        "Widths are in 5 nm grid units. The figures are one run's and are not a timed test.",
        "",
        "| instance | dual pairs | optimum | initial guess | guess over optimum | nodes to optimum | nodes to proof "
        "| branch and bound s | CP-SAT s | CP-SAT conflicts | time ratio |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        guess = row["guess"]
        if guess is None:
            guess_text, distance = "infeasible", "-"
        else:
            guess_text = str(guess)
            distance = f"{guess - row['optimum']} ({100.0 * (guess - row['optimum']) / row['optimum']:.1f} %)"
        ratio = row["bnb_seconds"] / row["cpsat_seconds"] if row["cpsat_seconds"] > 0 else float("inf")
        lines.append(f"| {row['name']} | {row['pairs']} | {row['optimum']} | {guess_text} | {distance} | "
                     f"{row['to_optimum']} | {row['to_proof']} | {row['bnb_seconds']:.6f} | {row['cpsat_seconds']:.4f} | "
                     f"{row['conflicts']} | {ratio:.3f} |")
    Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
