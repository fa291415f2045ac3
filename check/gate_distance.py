#!/usr/bin/env python3
"""Measures every pfet gate of written .mag layouts against the HVTP collar and both cell sides.

Neither the KLayout deck nor Magic checks hvtp.4 against drawn HVTP, so the project checks it here."""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "rules" / "sky130.rules"
UNIT_NM = 5
# the kit's HVTP band, carried by the tap and by cells with pfet_01v8_hvt
KIT_BAND_BOTTOM_NM = 1250


class InputError(Exception):
    pass


def rule_values(path, relaxed):
    """hvtp.1 and hvtp.4 in nm, from the chosen column of the rule table."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise InputError(f"{path}: cannot be read ({error.strerror})")
    except UnicodeDecodeError:
        raise InputError(f"{path}: not a text file")
    values = {}
    for line in text.splitlines():
        fields = line.split("#")[0].split()
        if not fields or fields[0] not in ("hvtp.1", "hvtp.4"):
            continue
        try:
            values[fields[0]] = int(fields[4] if relaxed else fields[3])
        except (IndexError, ValueError):
            raise InputError(f"{path}: unparsed rule line: {line.strip()}")
    for name in ("hvtp.1", "hvtp.4"):
        if name not in values:
            raise InputError(f"{path}: no rule {name}")
    return values


def rectangles(path, number, numbers):
    """Groups of four integers, each a rectangle with positive width and height."""
    if not numbers or len(numbers) % 4:
        raise InputError(f"{path}:{number}: expected groups of four numbers, found {len(numbers)}")
    try:
        values = [int(value) for value in numbers]
    except ValueError:
        raise InputError(f"{path}:{number}: not a whole number in: {' '.join(numbers)}")
    found = [tuple(values[i:i + 4]) for i in range(0, len(values), 4)]
    for rect in found:
        if rect[0] >= rect[2] or rect[1] >= rect[3]:
            raise InputError(f"{path}:{number}: empty or inverted rectangle {' '.join(map(str, rect))}")
    return found


def read_layout(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise InputError(f"{path}: cannot be read ({error.strerror})")
    except UnicodeDecodeError:
        raise InputError(f"{path}: not a text file")
    if not lines or lines[0].strip() != "magic":
        raise InputError(f"{path}: not a Magic layout")

    layout = {"pmos": [], "pfethvt": [], "bbox": None, "hvtp": None}
    scale = None
    section = None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "magscale":
            scale = fields[1:]
        elif fields[0] == "use":
            raise InputError(f"{path}:{number}: subcells are not measured")
        elif fields[0] == "<<":
            section = fields[1] if len(fields) == 3 else None
        elif fields[0] == "rect":
            rect = rectangles(path, number, fields[1:])
            if len(rect) != 1:
                raise InputError(f"{path}:{number}: a rect line holds one rectangle")
            if section in ("pmos", "pfethvt"):
                layout[section].append(rect[0])
        elif fields[:2] == ["string", "FIXED_BBOX"] or fields[:2] == ["string", "MASKHINTS_HVTP"]:
            key = "bbox" if fields[1] == "FIXED_BBOX" else "hvtp"
            if layout[key] is not None:
                raise InputError(f"{path}:{number}: a second {fields[1]}")
            layout[key] = rectangles(path, number, fields[2:])

    # the rule values are in nm, and a Magic unit is 5 nm only at this scale
    if scale != ["1", "2"]:
        raise InputError(f"{path}: magscale {' '.join(scale or ['missing'])}, expected 1 2")
    if layout["bbox"] is None:
        raise InputError(f"{path}: no FIXED_BBOX")
    if len(layout["bbox"]) != 1:
        raise InputError(f"{path}: FIXED_BBOX holds more than one rectangle")
    layout["bbox"] = layout["bbox"][0]
    if layout["hvtp"] is None:
        raise InputError(f"{path}: no MASKHINTS_HVTP")
    return layout


def touching(a, b):
    x = min(a[2], b[2]) - max(a[0], b[0])
    y = min(a[3], b[3]) - max(a[1], b[1])
    return (x >= 0 and y > 0) or (x > 0 and y >= 0)


def gates(pieces):
    """Pieces that share an edge or overlap, joined into one gate each."""
    groups = []
    for piece in pieces:
        joined = [group for group in groups if any(touching(piece, other) for other in group)]
        groups = [group for group in groups if not any(group is other for other in joined)]
        groups.append([piece] + [other for group in joined for other in group])
    return groups


def gap(a, b):
    # a diagonal gap counts on its larger axis, as the compactor's dual arcs hold it
    # zero is touching, and below zero the shapes overlap
    dx = max(b[0] - a[2], a[0] - b[2])
    dy = max(b[1] - a[3], a[1] - b[3])
    return max(dx, dy)


def covered(rects, area):
    xs = sorted({area[0], area[2]} | {x for r in rects for x in (r[0], r[2]) if area[0] < x < area[2]})
    ys = sorted({area[1], area[3]} | {y for r in rects for y in (r[1], r[3]) if area[1] < y < area[3]})
    for x1, x2 in zip(xs, xs[1:]):
        for y1, y2 in zip(ys, ys[1:]):
            if not any(r[0] <= x1 and x2 <= r[2] and r[1] <= y1 and y2 <= r[3] for r in rects):
                return False
    return True


def collar_bottom(hvtp, bbox):
    """Lowest y from which HVTP covers the full cell width up to the row top, or None."""
    left, right, top = bbox[0], bbox[2], bbox[3]
    for bottom in sorted({r[1] for r in hvtp if r[1] < top}):
        if covered(hvtp, (left, bottom, right, top)):
            return bottom
    return None


def bounds(gate):
    return (min(r[0] for r in gate), min(r[1] for r in gate), max(r[2] for r in gate), max(r[3] for r in gate))


def count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def rect_text(rect):
    return "rect " + " ".join(str(value) for value in rect)


def measure(layout, rules):
    """The cell's summary line and its problems."""
    bbox, hvtp = layout["bbox"], layout["hvtp"]
    pmos, pfethvt = gates(layout["pmos"]), gates(layout["pfethvt"])
    space, width = rules["hvtp.4"], rules["hvtp.1"]
    problems = []

    bottom = collar_bottom(hvtp, bbox)
    if bottom is None:
        collar = "no full-width HVTP reaching the row top"
        problems.append("collar: HVTP does not cover the full cell width up to the row top")
    else:
        height = (bbox[3] - bottom) * UNIT_NM
        collar = f"HVTP from {bottom * UNIT_NM} nm, {height} nm tall"
        if height < width:
            problems.append(f"hvtp.1: the collar is {height} nm tall, needs {width} nm")

    if pfethvt:
        if pmos:
            problems.append(f"{count(len(pmos), 'pmos gate')} beside the pfethvt gates, a cell never mixes the two")
        if bottom is not None and bottom * UNIT_NM != KIT_BAND_BOTTOM_NM:
            problems.append(f"pfethvt gates need the kit band from {KIT_BAND_BOTTOM_NM} nm, "
                            f"HVTP covers the full width from {bottom * UNIT_NM} nm")
        return f"{count(len(pfethvt), 'pfethvt gate')}, {collar}", problems
    if not pmos:
        return f"no pfet gates, {collar}", problems

    least = {"HVTP": None, "the left side": None, "the right side": None}
    for gate in pmos:
        box = bounds(gate)
        distances = {
            "HVTP": min(gap(piece, rect) for piece in gate for rect in hvtp),
            "the left side": box[0] - bbox[0],
            "the right side": bbox[2] - box[2],
        }
        for where, units in distances.items():
            nm = units * UNIT_NM
            if least[where] is None or nm < least[where]:
                least[where] = nm
            if nm < space:
                if where == "HVTP" and nm < 0:
                    problems.append(f"hvtp.4: pmos gate ({rect_text(box)}) lies under HVTP")
                else:
                    problems.append(f"hvtp.4: pmos gate ({rect_text(box)}) is {nm} nm from {where}, needs {space} nm")
    line = (f"{count(len(pmos), 'pmos gate')}, least {least['HVTP']} nm to HVTP, "
            f"{least['the left side']} nm to the left side, {least['the right side']} nm to the right side, {collar}")
    return line, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layouts", nargs="+", type=Path, help=".mag files written by anstick")
    parser.add_argument("--rules", type=Path, default=RULES)
    parser.add_argument("--relaxed", action="store_true", help="use the relaxed column of the rule table")
    args = parser.parse_args(argv)
    column = "relaxed" if args.relaxed else "default"

    try:
        rules = rule_values(args.rules, args.relaxed)
    except InputError as error:
        print(error)
        print(f"FAIL: no rule values from the {column} column")
        return 2

    failed = unreadable = 0
    for path in args.layouts:
        try:
            layout = read_layout(path)
        except InputError as error:
            print(f"{path.stem}: {error}")
            unreadable += 1
            continue
        line, problems = measure(layout, rules)
        print(f"{path.stem}: {line}")
        for problem in problems:
            print(f"  {problem}")
        failed += bool(problems)

    limits = f"hvtp.4 {rules['hvtp.4']} nm and hvtp.1 {rules['hvtp.1']} nm ({column} column)"
    if failed or unreadable:
        print(f"FAIL: {failed} of {len(args.layouts)} layouts break the rules and {unreadable} cannot be measured, "
              f"{limits}")
        return 2 if unreadable else 1
    print(f"PASS: {len(args.layouts)} layouts, {limits}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
