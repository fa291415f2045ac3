#!/usr/bin/env python3
"""Writes the row cells among kit cells in seven flipped rows, every row cell end at diagonal corners."""
import argparse
import re
import sys
from itertools import cycle
from pathlib import Path

import klayout.db as db

SITE_UM = 0.46
ROW_UM = 2.72
ROWS = 7
TOP = "row_array"

KIT_NEIGHBOURS = ["sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__fill_1",
                  "sky130_fd_sc_hd__dfxtp_1"]
OTHER_DIAGONAL = "sky130_fd_sc_hd__nand2_1"
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
FILL = "sky130_fd_sc_hd__fill_1"

# the slices' tap policy, 1 um inside LU.2 and LU.3
TAP_REACH_UM = 14.0

# A cut is an x at which every row has a cell boundary. Each row of a cut names the cells left and right of it,
# bottom row (R0) first. "cell" is the row cell whose end is tested, and "neighbour" meets that end at the diagonal
# corners above and below. "other" fills the other diagonal with a kit cell, so that where two row cells without
# HVTP meet, the kit's HVTP touches only at the corner, which hvtp.1 and hvtp.2 catch.
CUTS = {
    "left end, cell in MX": [("neighbour", "other"), ("other", "cell"), ("neighbour", "other"), ("other", "cell"),
                             ("neighbour", "other"), ("other", "cell"), ("neighbour", "other")],
    "right end, cell in MX": [("other", "neighbour"), ("cell", "other"), ("other", "neighbour"), ("cell", "other"),
                              ("other", "neighbour"), ("cell", "other"), ("other", "neighbour")],
    "left end, cell in R0": [("other", "cell"), ("neighbour", "other"), ("other", "cell"), ("neighbour", "other"),
                             ("other", "cell"), ("neighbour", "other"), ("other", "cell")],
    "right end, cell in R0": [("cell", "other"), ("other", "neighbour"), ("cell", "other"), ("other", "neighbour"),
                              ("cell", "other"), ("other", "neighbour"), ("cell", "other")],
}

# with three row cells to a cut each has neighbours above and below, also in the R0 cuts, where the first of them
# takes both rows 0 and 6
GROUP = 3


class ArrayError(Exception):
    pass


def orientation(row):
    return "R0" if row % 2 == 0 else "MX"


def cuts(row_cells):
    """Every cut, each a list of (left, right) cell names, bottom row first."""
    made = []
    groups = [row_cells[start:start + GROUP] for start in range(0, len(row_cells), GROUP)]
    for pattern in CUTS.values():
        for neighbour in KIT_NEIGHBOURS + row_cells:
            for group in groups:
                tested = cycle(group)
                names = {"neighbour": neighbour, "other": OTHER_DIAGONAL}
                column = []
                for left, right in pattern:
                    cell = next(tested) if "cell" in (left, right) else None
                    column.append(tuple(cell if role == "cell" else names[role] for role in (left, right)))
                made.append(column)
    return made


def rows_from_cuts(columns, widths):
    """Cell names of every row, left to right.

    Between two cuts each row holds the cell right of the first cut, a tap, fill, a tap and the cell left of the
    second, padded with fill to the widest row, so that no diffusion lies further than one cell from a tap.
    """
    rows = [[] for _ in range(ROWS)]
    for index in range(len(columns) + 1):
        segments = []
        for row in range(ROWS):
            first = columns[index - 1][row][1] if index > 0 else None
            last = columns[index][row][0] if index < len(columns) else None
            segments.append((first, last))
        taps = [2 if first and last else 1 for first, last in segments]
        span = max((widths[first] if first else 0) + (widths[last] if last else 0) + widths[TAP] * count
                   for (first, last), count in zip(segments, taps))
        for row, ((first, last), count) in enumerate(zip(segments, taps)):
            used = (widths[first] if first else 0) + (widths[last] if last else 0) + widths[TAP] * count
            padding = (span - used) // widths[FILL]
            if (span - used) % widths[FILL]:
                raise ArrayError(f"{span - used} sites of padding are no whole number of {FILL}")
            middle = [TAP] + [FILL] * padding + ([TAP] if count == 2 else [])
            rows[row] += ([first] if first else []) + middle + ([last] if last else [])
    return rows


def place(rows, widths):
    """(name, row, left site, width in sites) of every instance."""
    placed = []
    for row, names in enumerate(rows):
        x = 0
        for name in names:
            placed.append((name, row, x, widths[name]))
            x += widths[name]
    return placed


def corners(placed):
    """(cell, orientation, end, direction, neighbour) of every two cells of adjacent rows that touch only at a
    corner."""
    starts, ends = {}, {}
    for name, row, x, width in placed:
        starts.setdefault(row, {})[x] = name
        ends.setdefault(row, {})[x + width] = name

    found = set()
    for row in range(ROWS - 1):
        up = row + 1
        for x in ends.get(row, {}).keys() & starts.get(up, {}).keys():
            found.add((ends[row][x], orientation(row), "right", "above", starts[up][x]))
            found.add((starts[up][x], orientation(up), "left", "below", ends[row][x]))
        for x in starts.get(row, {}).keys() & ends.get(up, {}).keys():
            found.add((starts[row][x], orientation(row), "left", "above", ends[up][x]))
            found.add((ends[up][x], orientation(up), "right", "below", starts[row][x]))
    return found


def far_from_tap(placed, widths):
    """Instances with diffusion that lie further than TAP_REACH_UM from every tap of their row."""
    reach = TAP_REACH_UM / SITE_UM
    taps = {}
    for name, row, x, width in placed:
        if name == TAP:
            taps.setdefault(row, []).append((x, x + width))
    far = []
    for name, row, x, width in placed:
        if name in (TAP, FILL):
            continue
        if not any(max(x + width - right, left - x, 0) <= reach for left, right in taps.get(row, [])):
            far.append((name, row, x))
    return far


def missing_corners(row_cells, found):
    wanted = {(cell, turn, end, direction, neighbour)
              for cell in row_cells for turn in ("R0", "MX") for end in ("left", "right")
              for direction in ("above", "below") for neighbour in KIT_NEIGHBOURS + row_cells}
    return sorted(wanted - found)


def lef_widths(path, names):
    if not path.is_file():
        raise ArrayError(f"{path} is missing")
    sizes = dict(re.findall(r"^\s*MACRO (\S+)\n(?:(?!^\s*END \1\b).*\n)*?\s*SIZE ([0-9.]+) BY", path.read_text(), re.M))
    widths = {}
    for name in names:
        if name not in sizes:
            raise ArrayError(f"{path} has no SIZE for {name}")
        sites = float(sizes[name]) / SITE_UM
        if abs(sites - round(sites)) > 1e-6:
            raise ArrayError(f"{name} is {sizes[name]} um wide, no whole number of sites")
        widths[name] = round(sites)
    return widths


def read_layout(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ArrayError(f"{path} cannot be read: {error}")
    return layout


def write_gds(placed, sources, path):
    """sources maps each cell name to the layout that holds it."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    copies = {}
    for name, source in sources.items():
        if abs(source.dbu - layout.dbu) > 1e-12:
            raise ArrayError(f"{name} is drawn in a database unit of {source.dbu} um, not {layout.dbu}")
        copy = layout.create_cell(name)
        copy.copy_tree(source.cell(name))
        copies[name] = copy

    site = round(SITE_UM / layout.dbu)
    pitch = round(ROW_UM / layout.dbu)
    for name, row, x, _ in placed:
        if row % 2 == 0:
            trans = db.Trans(db.Trans.R0, x * site, row * pitch)
        else:
            trans = db.Trans(db.Trans.M0, x * site, (row + 1) * pitch)
        top.insert(db.CellInstArray(copies[name].cell_index(), trans))

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", nargs="+", required=True, help="row cells")
    parser.add_argument("--gds", required=True, help="GDS of a row cell, with {cell}")
    parser.add_argument("--lef", required=True, help="LEF of a row cell, with {cell}")
    parser.add_argument("--kit-gds", required=True, type=Path)
    parser.add_argument("--kit-lef", required=True, type=Path)
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args(argv)

    try:
        inputs = [Path(args.gds.format(cell=cell)) for cell in args.cells] + [args.kit_gds]
        inputs += [Path(args.lef.format(cell=cell)) for cell in args.cells] + [args.kit_lef]
        missing = [str(path) for path in inputs if not path.is_file()]
        if missing:
            raise ArrayError("missing " + ", ".join(missing))
        clash = sorted(set(args.cells) & set(KIT_NEIGHBOURS + [TAP, FILL, OTHER_DIAGONAL]))
        if clash or len(set(args.cells)) != len(args.cells):
            raise ArrayError(f"row cells must be distinct and none of the kit's: {' '.join(args.cells)}")

        widths = lef_widths(args.kit_lef, sorted(set(KIT_NEIGHBOURS + [TAP, FILL, OTHER_DIAGONAL])))
        for cell in args.cells:
            widths.update(lef_widths(Path(args.lef.format(cell=cell)), [cell]))

        rows = rows_from_cuts(cuts(args.cells), widths)
        placed = place(rows, widths)
        lengths = {sum(widths[name] for name in names) for names in rows}
        if len(lengths) != 1:
            raise ArrayError(f"rows differ in length: {sorted(lengths)} sites")
        missing = missing_corners(args.cells, corners(placed))
        if missing:
            raise ArrayError("corners not made: " + "; ".join(" ".join(corner) for corner in missing[:10]))
        far = far_from_tap(placed, widths)
        if far:
            raise ArrayError("no tap within reach: "
                             + "; ".join(f"{name} in row {row} at site {x}" for name, row, x in far[:10]))

        kit = read_layout(args.kit_gds)
        sources = {name: kit for name in widths if name not in args.cells}
        for cell in args.cells:
            layout = read_layout(args.gds.format(cell=cell))
            if layout.cell(cell) is None:
                raise ArrayError(f"{args.gds.format(cell=cell)} holds no cell {cell}")
            sources[cell] = layout
        for name, layout in sources.items():
            if layout.cell(name) is None:
                raise ArrayError(f"{args.kit_gds} holds no cell {name}")
        write_gds(placed, sources, args.out)
    except ArrayError as error:
        print(f"FAIL: row_array: {error}")
        return 1

    listing = args.out.with_suffix(".txt")
    listing.write_text("".join(f"{row} {orientation(row)} {' '.join(names)}\n" for row, names in enumerate(rows)))
    print(f"row_array: {len(placed)} cells in {ROWS} rows of {lengths.pop()} sites, {len(corners(placed))} diagonal "
          f"contacts; both ends of every row cell, in R0 and MX, meet {len(KIT_NEIGHBOURS) + len(args.cells)} "
          f"neighbours above and below; written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
