#!/usr/bin/env python3
"""Fails when a cell equals a kit cell in diffusion, poly and met1, however it is moved or turned."""
import argparse
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "diffusion": [(65, 20), (65, 44)],
    "poly": [(66, 20)],
    "met1": [(68, 20)],
}


class GdsError(Exception):
    pass


def regions(path, cell_name):
    if not Path(path).is_file():
        raise GdsError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GdsError(f"{path} cannot be read: {error}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise GdsError(f"{path} holds no cell {cell_name}")
    found = {}
    for name, pairs in LAYERS.items():
        region = db.Region()
        for layer, datatype in pairs:
            index = layout.find_layer(layer, datatype)
            if index is not None:
                region += db.Region(cell.begin_shapes_rec(index))
        found[name] = region.merged().transformed(db.ICplxTrans(layout.dbu / 0.001))
    return found


def moved_to_origin(found):
    box = db.Box()
    for region in found.values():
        box += region.bbox()
    shift = db.Trans(-box.left, -box.bottom)
    return {name: region.transformed(shift) for name, region in found.items()}


def compare(ours, kit):
    """The orientation in which every layer agrees, or None, with the layers that differ in the plain one."""
    mine = moved_to_origin(ours)
    plain_differences = []
    for rotation in range(4):
        for mirror in (False, True):
            turn = db.Trans(rotation, mirror, 0, 0)
            theirs = moved_to_origin({name: region.transformed(turn) for name, region in kit.items()})
            differing = [name for name in LAYERS if not (mine[name] ^ theirs[name]).is_empty()]
            if rotation == 0 and not mirror:
                plain_differences = differing
            if not differing:
                return turn, []
    return None, plain_differences


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--kit-gds", required=True)
    parser.add_argument("--kit-cell", required=True)
    args = parser.parse_args(argv)
    try:
        ours = regions(args.gds, args.cell)
        kit = regions(args.kit_gds, args.kit_cell)
    except GdsError as error:
        print(f"same_as_kit: {error}", file=sys.stderr)
        return 2
    if all(region.is_empty() for region in ours.values()):
        print(f"same_as_kit: {args.cell} has no diffusion, poly or met1", file=sys.stderr)
        return 2
    turn, differing = compare(ours, kit)
    if turn is not None:
        print(f"{args.cell} equals {args.kit_cell} in diffusion, poly and met1 (orientation {turn})")
        return 1
    print(f"{args.cell} differs from {args.kit_cell}; unturned, it differs in {', '.join(differing)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
