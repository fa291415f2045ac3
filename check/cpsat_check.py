#!/usr/bin/env python3
"""Solves a compaction instance with OR-Tools CP-SAT and compares the optimum with anstick's."""
import argparse
import json
import sys
from pathlib import Path

from ortools.sat.python import cp_model


class InstanceError(Exception):
    pass


def _arcs(graph, axis, count):
    arcs = graph.get("arcs")
    if not isinstance(arcs, list):
        raise InstanceError(f"graph {axis} has no arc list")
    checked = []
    for position, arc in enumerate(arcs):
        checked.append(_arc(arc, f"{axis} arc {position}", count))
    return checked


def _arc(arc, where, count):
    if not isinstance(arc, dict):
        raise InstanceError(f"{where} is not an object")
    for key in ("from", "to", "weight"):
        value = arc.get(key)
        if not isinstance(value, int) or isinstance(value, bool):
            raise InstanceError(f"{where} has no integer {key}")
    if not (0 <= arc["from"] < count and 0 <= arc["to"] < count):
        raise InstanceError(f"{where} names a node outside the graph")
    return arc["from"], arc["to"], arc["weight"]


def read_instance(path):
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise InstanceError(f"{path} is missing")
    except json.JSONDecodeError as error:
        raise InstanceError(f"{path} is not JSON: {error}")
    instance = data.get("instance") if isinstance(data, dict) else None
    if not isinstance(instance, dict):
        raise InstanceError(f"{path} has no instance")
    graphs = {}
    for axis in ("x", "y"):
        graph = instance.get(axis)
        if not isinstance(graph, dict) or not isinstance(graph.get("nodes"), list) or len(graph["nodes"]) < 2:
            raise InstanceError(f"{path} has no graph {axis} with a source and a sink")
        count = len(graph["nodes"])
        graphs[axis] = (count, _arcs(graph, axis, count))
    duals = instance.get("duals")
    if not isinstance(duals, list):
        raise InstanceError(f"{path} has no dual list")
    pairs = []
    for position, pair in enumerate(duals):
        if not isinstance(pair, dict):
            raise InstanceError(f"dual {position} is not an object")
        sides = []
        for axis in ("x", "y"):
            arcs = pair.get(axis)
            if not isinstance(arcs, list) or not arcs:
                raise InstanceError(f"dual {position} has no {axis} arc list")
            sides.append([_arc(arc, f"dual {position} {axis} arc {k}", graphs[axis][0]) for k, arc in enumerate(arcs)])
        pairs.append(tuple(sides))
    optimum = data.get("optimum")
    if optimum is not None and (not isinstance(optimum, int) or isinstance(optimum, bool)):
        raise InstanceError(f"{path} has an optimum that is no integer")
    return data.get("cell", path), graphs, pairs, optimum


def solve(graphs, pairs, conflicts, seed):
    model = cp_model.CpModel()
    weights = [abs(w) for _, arcs in graphs.values() for _, _, w in arcs]
    weights += [abs(arc[2]) for pair in pairs for side in pair for arc in side]
    bound = sum(weights) + 1
    position = {}
    for axis, (count, arcs) in graphs.items():
        position[axis] = [model.NewIntVar(-bound, bound, f"{axis}{node}") for node in range(count)]
        model.Add(position[axis][0] == 0)
        for tail, head, weight in arcs:
            model.Add(position[axis][head] - position[axis][tail] >= weight)
    for index, (x_arcs, y_arcs) in enumerate(pairs):
        keep_x = model.NewBoolVar(f"d{index}")
        for tail, head, weight in x_arcs:
            model.Add(position["x"][head] - position["x"][tail] >= weight).OnlyEnforceIf(keep_x)
        for tail, head, weight in y_arcs:
            model.Add(position["y"][head] - position["y"][tail] >= weight).OnlyEnforceIf(keep_x.Not())
    model.Minimize(position["x"][1] - position["x"][0])
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = seed
    solver.parameters.max_number_of_conflicts = conflicts
    status = solver.Solve(model)
    optimum = int(round(solver.ObjectiveValue())) if status in (cp_model.OPTIMAL, cp_model.FEASIBLE) else None
    return {
        "status": solver.StatusName(status),
        "optimum": optimum,
        "conflicts": solver.NumConflicts(),
        "branches": solver.NumBranches(),
        "seconds": solver.WallTime(),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("instance")
    parser.add_argument("--conflicts", type=int, default=100000, help="conflict limit, a count")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", help="where to write the CP-SAT result")
    args = parser.parse_args(argv)
    if args.conflicts < 0:
        print("cpsat_check: the conflict limit must be a count", file=sys.stderr)
        return 2
    try:
        cell, graphs, pairs, anstick_optimum = read_instance(args.instance)
    except InstanceError as error:
        print(f"cpsat_check: {error}", file=sys.stderr)
        return 2
    result = solve(graphs, pairs, args.conflicts, args.seed)
    result.update({"cell": cell, "dual_pairs": len(pairs), "conflict_limit": args.conflicts, "seed": args.seed,
                   "anstick_optimum": anstick_optimum})
    if args.out:
        Path(args.out).write_text(json.dumps(result, indent=2) + "\n")
    if result["status"] != "OPTIMAL":
        print(f"cpsat_check: {cell}: status {result['status']} after {result['conflicts']} conflicts, not OPTIMAL",
              file=sys.stderr)
        return 1
    if anstick_optimum is None:
        print(f"cpsat_check: {cell}: the instance carries no optimum of anstick's to compare", file=sys.stderr)
        return 1
    if result["optimum"] != anstick_optimum:
        print(f"cpsat_check: {cell}: CP-SAT optimum {result['optimum']} differs from anstick's {anstick_optimum}",
              file=sys.stderr)
        return 1
    print(f"{cell}: CP-SAT optimum {result['optimum']} equals anstick's, {result['conflicts']} conflicts, "
          f"{result['seconds']:.3f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
