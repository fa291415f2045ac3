#!/usr/bin/env python3
import argparse
import os
import shutil
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import cells  # noqa: E402
import library  # noqa: E402
import measure  # noqa: E402
import verilog  # noqa: E402
from session import SpiceError  # noqa: E402

ROOT = cells.ROOT
EXTRACTED = "build/extracted/{cell}.spice"


class CharacterisationError(RuntimeError):
    pass


def lef_path(config, name):
    patterns = config["library"].get("lef", [])
    for pattern in [patterns] if isinstance(patterns, str) else patterns:
        path = ROOT / pattern.format(cell=name)
        if path.is_file() and f"MACRO {name}" in path.read_text():
            return path
    raise CharacterisationError(f"no LEF of {name} in {patterns}")


def chosen_cells(config, wanted, netlists):
    """The cells of [library] that have signal pins, and those left out."""
    found, skipped = [], []
    for name in config["library"]["cells"]:
        if wanted and name not in wanted:
            continue
        lef = lef_path(config, name)
        if not cells.has_signals(name, lef):
            skipped.append(name)
            continue
        netlist = Path(netlists.get(name, ROOT / EXTRACTED.format(cell=name))).resolve()
        if not netlist.is_file():
            raise CharacterisationError(f"{netlist} is missing; run signoff extract signoff/anstick.toml {name}")
        found.append((cells.cell(name, netlist, lef), netlist))
    return found, skipped


def jobs(chosen, corners, folder):
    """(key, function, arguments): a timing job for each cell, corner and select code, and a static one for each cell and corner."""
    found = []
    for cell, netlist in chosen:
        for corner in corners:
            place = folder / "runs" / cell.name / corner.name
            for code in cell.codes():
                found.append(((cell.name, corner.name, code), measure.timing_job, (cell, corner, netlist, code, place / f"code{code}")))
            found.append(((cell.name, corner.name, "static"), measure.static_job, (cell, corner, netlist, place / "static")))
    return found


def run_jobs(work, workers):
    """{key: result}. The first job that fails stops the rest and raises."""
    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(function, *arguments): key for key, function, arguments in work}
        done, pending = wait(futures, return_when=FIRST_EXCEPTION)
        for future in pending:
            future.cancel()
        for future in done:
            if error := future.exception():
                key = futures[future]
                raise CharacterisationError(f"{'/'.join(map(str, key))}: {error}") from error
            results[futures[future]] = future.result()
    return results


def gathered(cell, corner, results):
    """The measurements of one cell at one corner, as library.cell_group takes them."""
    static = results[cell.name, corner.name, "static"]
    capacitance = {key: sum(values) / len(values) for key, values in static["capacitance"].items()}
    charges, arcs = {}, []
    for code in cell.codes():
        timing = results[cell.name, corner.name, code]
        for key, value in timing["charges"].items():
            charges.setdefault(key, []).append(value)
        for pin in cell.arc_inputs:
            for output in cell.outputs:
                arcs.append((pin, output, code, {edge: timing["tables"][pin, output, edge] for edge in ("fall", "rise")}))
    capacitance |= {key: sum(values) / len(values) for key, values in charges.items()}
    if missing := [(pin, edge) for pin in cell.inputs for edge in ("rise", "fall") if (pin, edge) not in capacitance]:
        raise CharacterisationError(f"{cell.name} at {corner.name}: no capacitance of {missing}")
    return {"leakage": static["leakage"], "capacitance": capacitance, "arcs": arcs}


def typical(corners):
    for corner in corners:
        if corner.process == "tt":
            return corner
    raise CharacterisationError("no corner has process tt, so no Verilog delays can be chosen")


def shown(path):
    path = path.resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def write(config, args, chosen, corners, results):
    """The Liberty file of each corner and the Verilog models from the typical one."""
    libraries, measured = {}, {}
    for corner in corners:
        measured[corner.name] = {cell.name: gathered(cell, corner, results) for cell, _ in chosen}
        whole = library.library(corner, [library.cell_group(cell, measured[corner.name][cell.name]) for cell, _ in chosen])
        path = args.out / "lib" / f"{library.LIBRARY}__{corner.name}.lib"
        library.write(path, whole)
        libraries[corner.name] = f"lib/{path.name}"

    models, reference = {}, typical(corners)
    for cell, _ in chosen:
        existing = ROOT / config["library"]["verilog"].format(cell=cell.name)
        if not existing.is_file():
            raise CharacterisationError(f"{shown(existing)} is missing: char/ adds delays to the committed functional model and does not write one")
        text = verilog.model(cell, measured[reference.name][cell.name]["arcs"], existing.read_text(), libraries[reference.name])
        models[cell.name] = args.out / "verilog" / f"{cell.name}.v"
        models[cell.name].parent.mkdir(parents=True, exist_ok=True)
        models[cell.name].write_text(text)
    return libraries, models


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterises the leaf cells into Liberty and Verilog models.")
    parser.add_argument("--config", type=Path, default=cells.CONFIG)
    parser.add_argument("--cells", nargs="*", help="only these cells of [library]")
    parser.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH",
                        help="simulate this netlist in place of the extracted one")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "char")
    parser.add_argument("--views", action="store_true", help="copy the results over lib/ and verilog/")
    args = parser.parse_args(argv)
    if args.views and (args.cells or args.netlist):
        parser.error("--views copies only a whole run on the extracted netlists")
    started = time.monotonic()

    try:
        config = cells.configuration(args.config)
        corners = cells.corners(config)
        chosen, skipped = chosen_cells(config, args.cells, dict(entry.split("=", 1) for entry in args.netlist))
        if not chosen:
            raise CharacterisationError("no cell with signal pins to characterise")
        results = run_jobs(jobs(chosen, corners, args.out), args.jobs)
        libraries, models = write(config, args, chosen, corners, results)
    except (CharacterisationError, SpiceError, ValueError, OSError, KeyError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    if args.views:
        (ROOT / "lib").mkdir(exist_ok=True)
        for path in libraries.values():
            shutil.copy(args.out / path, ROOT / path)
        for name, path in models.items():
            shutil.copy(path, ROOT / config["library"]["verilog"].format(cell=name))
    for name in skipped:
        print(f"characterise: {name} has no signal pins and is left out of the Liberty, as the kit leaves out its taps")
    print(f"characterise: {len(chosen)} cells at {len(corners)} corners in {(time.monotonic() - started) / 60:.2f} minutes, "
          f"written to {shown(args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
