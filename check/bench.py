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


def median(values):
    ordered = sorted(values)
    return ordered[len(ordered) // 2]


def ratio(row):
    own = row["process_seconds"] if row["run_seconds"] is None else row["run_seconds"]
    return own / row["cpsat_seconds"] if row["cpsat_seconds"] > 0 else float("inf")


def measure(name, anstick_args, out, conflicts, seed, repeats):
    walls = []
    for _ in range(repeats):
        started = time.perf_counter()
        run = subprocess.run(anstick_args + ["--json", str(out)], capture_output=True, text=True)
        walls.append(time.perf_counter() - started)
        if run.returncode != 0:
            raise RuntimeError(f"{name}: anstick failed: {run.stderr.strip()}")
    data = json.loads(out.read_text())
    _, graphs, pairs, optimum = cpsat_check.read_instance(out)
    solves = [cpsat_check.solve(graphs, pairs, conflicts, seed) for _ in range(repeats)]
    cpsat = solves[0]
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
        "run_seconds": data.get("run_seconds"),
        "process_seconds": median(walls),
        "cpsat_seconds": median(solve["seconds"] for solve in solves),
        "conflicts": cpsat["conflicts"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--anstick", required=True)
    parser.add_argument("--rules", required=True)
    parser.add_argument("--cells", nargs="*", default=[])
    parser.add_argument("--cases", nargs="*", default=[], help="instance files")
    parser.add_argument("--sticks", nargs="*", default=[], help="stick files of cases and generated chains")
    parser.add_argument("--kit-table", help="the kit-width table that check/kit_bench.py wrote in this run")
    parser.add_argument("--out", required=True)
    parser.add_argument("--work", default="build/bench")
    parser.add_argument("--conflicts", type=int, default=100000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--repeats", type=int, default=3, help="runs of each solver, of which the median is shown")
    args = parser.parse_args(argv)
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    rows = []
    try:
        for cell in args.cells:
            rows.append(measure(cell, [args.anstick, "compact", f"cells/{cell}/{cell}.stk", "--rules", args.rules],
                                work / f"{cell}.json", args.conflicts, args.seed, args.repeats))
        for stick in args.sticks:
            name = Path(stick).stem
            rows.append(measure(name, [args.anstick, "compact", stick, "--rules", args.rules], work / f"{name}.json",
                                args.conflicts, args.seed, args.repeats))
        for case in args.cases:
            name = Path(case).stem
            rows.append(measure(name, [args.anstick, "solve", case], work / f"{name}.json", args.conflicts, args.seed,
                                args.repeats))
    except (RuntimeError, cpsat_check.InstanceError, KeyError) as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1

    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [
        "# Compactor benchmark",
        "",
        f"Made by `make bench` (check/bench.py) on {stamp}, commit {git_commit()}, on a machine with "
        f"{os.cpu_count()} cores. Branch and bound is anstick's own search. The anstick run is what anstick "
        "reports of a whole compaction (reading the sticks, building the graphs, the search and the layout), and the "
        "process time adds the start of the process and the writing of its files, as the caller sees it. CP-SAT is OR-Tools "
        f"with one worker, seed {args.seed} and a limit of {args.conflicts} conflicts, solving the instance that "
        "anstick wrote, and its time is the solver's own. Each time is the median of "
        f"{args.repeats} runs in this one run of the benchmark, and the ratio is the anstick run (the process time "
        "for an instance file, which anstick solves without a run time of its own) over CP-SAT. "
        "Widths are in 5 nm grid units. The figures are not a timed test.",
        "",
        "| instance | dual pairs | optimum | initial guess | guess over optimum | nodes to optimum | nodes to proof "
        "| search s | anstick run s | process s | CP-SAT s | CP-SAT conflicts | run over CP-SAT |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        guess = row["guess"]
        if guess is None:
            guess_text, distance = "infeasible", "-"
        else:
            guess_text = str(guess)
            distance = f"{guess - row['optimum']} ({100.0 * (guess - row['optimum']) / row['optimum']:.1f} %)"
        run = "-" if row["run_seconds"] is None else f"{row['run_seconds']:.4f}"
        lines.append(f"| {row['name']} | {row['pairs']} | {row['optimum']} | {guess_text} | {distance} | "
                     f"{row['to_optimum']} | {row['to_proof']} | {row['bnb_seconds']:.6f} | {run} | "
                     f"{row['process_seconds']:.4f} | {row['cpsat_seconds']:.4f} | {row['conflicts']} | "
                     f"{ratio(row):.3f} |")
    chains = [row for row in rows if row["name"].startswith("chain_")]
    if chains:
        faster = sum(1 for row in chains if ratio(row) < 1)
        with_start = sum(1 for row in chains if row["process_seconds"] < row["cpsat_seconds"])
        lines += ["", f"The anstick run is faster than CP-SAT's solve on {faster} of {len(chains)} inverter chains, and "
                      f"the whole process, with its start, on {with_start} of {len(chains)}."]
    if args.kit_table:
        table = Path(args.kit_table)
        if not table.is_file():
            print(f"bench: no kit-width table {table}", file=sys.stderr)
            return 1
        lines += ["", "## Kit widths", "",
                  f"Made by `make bench` (check/kit_bench.py) in the same run. Each kit function is drawn as sticks in the "
                  "kit's device order with the kit's pfet_01v8_hvt under its full-width HVTP band, compacted, and judged by "
                  "`signoff run signoff/kit_functions.toml --only drc,lvs,abutment`. Kit widths are the SIZE of the kit's "
                  "LEF. The last eight rows are the stick cases of unequal stacks, a widened poly contact band, a pad "
                  "stub, an mcon above a diffusion contact, a jogged gate, a gate contact between two gates and met1 "
                  "at two heights, drawn with pfet_01v8 under the HVTP collar.", "",
                  table.read_text().rstrip("\n")]
    Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
