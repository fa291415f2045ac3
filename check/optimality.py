#!/usr/bin/env python3
"""Holds anstick's optimum against CP-SAT and, for up to 28 dual pairs, against enumeration."""
import argparse
import concurrent.futures
import json
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cpsat_check  # noqa: E402

# anstick enumerate walks the tree of pairs, and refuses more than this many (kTreeEnumerationPairs)
ENUMERATION_PAIRS = 28
ENUMERATED = re.compile(r": (\d+) dual pairs, (\d+) choices, (\d+) feasible, least width (\d+|infeasible), ")


def read_enumeration(output):
    match = ENUMERATED.search(output)
    if not match:
        raise RuntimeError(f"unreadable enumeration output: {output.strip()!r}")
    least = match.group(4)
    return None if least == "infeasible" else int(least)


def enumerate_least(anstick, target, rules):
    command = [anstick, "enumerate", str(target)] + (rules or [])
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode != 0:
        raise RuntimeError(f"enumeration failed: {run.stderr.strip()}")
    return read_enumeration(run.stdout)


def read_table(path, columns):
    """name -> the other fields of a tab-separated table with comment lines."""
    table = {}
    if path is None:
        return table
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith("#") or not line.strip():
            continue
        fields = line.split("\t")
        if len(fields) != columns:
            raise RuntimeError(f"{path}:{number}: expected {columns} tab-separated fields, got {len(fields)}")
        table[fields[0]] = fields[1:]
    return table


def check_one(name, result_json, anstick, enumerate_target, rules, conflicts, seed):
    try:
        data = json.loads(Path(result_json).read_text())
    except (FileNotFoundError, json.JSONDecodeError) as error:
        return [f"{name}: cannot read {result_json}: {error}"], {}
    problems = []
    if data.get("status") != "proven":
        problems.append(f"{name}: branch and bound status is {data.get('status')!r}, not proven")
    try:
        _, graphs, pairs, optimum = cpsat_check.read_instance(result_json)
    except cpsat_check.InstanceError as error:
        return [f"{name}: {error}"], {}
    cpsat = cpsat_check.solve(graphs, pairs, conflicts, seed)
    row = {"name": name, "pairs": len(pairs), "bnb": optimum, "cpsat": cpsat["optimum"], "enumerated": "-"}
    if cpsat["status"] != "OPTIMAL":
        problems.append(f"{name}: CP-SAT status {cpsat['status']}, not OPTIMAL")
    elif cpsat["optimum"] != optimum:
        problems.append(f"{name}: CP-SAT optimum {cpsat['optimum']} differs from branch and bound's {optimum}")
    if len(pairs) <= ENUMERATION_PAIRS:
        try:
            least = enumerate_least(anstick, enumerate_target, rules)
            row["enumerated"] = least
            if least != optimum:
                problems.append(f"{name}: enumeration gives {least}, branch and bound {optimum}")
        except RuntimeError as error:
            problems.append(f"{name}: {error}")
    return problems, row


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--anstick", required=True)
    parser.add_argument("--rules", required=True)
    parser.add_argument("--build", required=True, help="the build folder holding compact/NAME.json")
    parser.add_argument("--relaxed", action="store_true")
    parser.add_argument("--cells", nargs="*", default=[])
    parser.add_argument("--cases", nargs="*", default=[], help="instance files")
    parser.add_argument("--sticks", nargs="*", default=[], help="stick files of cases that compact")
    parser.add_argument("--conflicts", type=int, default=100000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--widths", help="name and expected width in sites of stick cases")
    parser.add_argument("--misses", help="stick cases that do not compact yet, listed with their cause")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        widths = read_table(args.widths, 2)
        misses = read_table(args.misses, 2)
    except (OSError, RuntimeError) as error:
        print(f"optimality: {error}", file=sys.stderr)
        return 2
    if not args.cells and not args.cases and not args.sticks:
        print("optimality: nothing to check", file=sys.stderr)
        return 2
    problems, rows = [], []
    rules = ["--rules", args.rules] + (["--relaxed"] if args.relaxed else [])
    case_dir = Path(args.build) / "cases"
    case_dir.mkdir(parents=True, exist_ok=True)

    def cell_job(cell):
        return check_one(cell, Path(args.build) / "compact" / f"{cell}.json", args.anstick,
                         Path("cells") / cell / f"{cell}.stk", rules, args.conflicts, args.seed), None

    def case_job(command, target):
        name = Path(target).stem
        out = case_dir / f"{name}.json"
        extra = rules if command == "compact" else []
        run = subprocess.run([args.anstick, command, target, "--json", str(out)] + extra, capture_output=True,
                             text=True)
        if name in misses:
            if run.returncode != 0:
                return ([], None), f"listed miss {name}: {misses[name][0]}"
            return ([f"{name}: compacts, so it comes off the list of misses"], None), None
        if run.returncode != 0:
            return ([f"{name}: anstick {command} failed: {run.stderr.strip()}"], {}), None
        found, row = check_one(name, out, args.anstick, target, extra or None, args.conflicts, args.seed)
        if name in widths:
            sites = json.loads(out.read_text()).get("sites")
            if str(sites) != widths[name][0]:
                found.append(f"{name}: {sites} sites, expected {widths[name][0]}")
        return (found, row), None

    # one enumeration a thread, results in the order given
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = [pool.submit(cell_job, cell) for cell in args.cells]
        futures += [pool.submit(case_job, command, target)
                    for command, targets in (("compact", args.sticks), ("solve", args.cases)) for target in targets]
        for future in futures:
            (found, row), note = future.result()
            if note:
                print(note)
            problems += found
            if row is not None:
                rows.append(row)
    for name in sorted(set(widths) - {Path(target).stem for target in args.sticks}):
        problems.append(f"{name}: has an expected width and was not run")
    print(f"{'instance':24} {'pairs':>5} {'branch and bound':>17} {'CP-SAT':>8} {'enumerated':>11}")
    for row in rows:
        if row:
            print(f"{row['name']:24} {row['pairs']:5} {row['bnb']!s:>17} {row['cpsat']!s:>8} {row['enumerated']!s:>11}")
    for problem in problems:
        print(f"FAIL {problem}")
    print(f"{len(rows) - len(set(p.split(':')[0] for p in problems))} agreed, {len(set(p.split(':')[0] for p in problems))} disagreed")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
