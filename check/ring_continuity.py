import argparse
import math
import os
import sys
from dataclasses import dataclass

import klayout.db as db

LAYERS = {"nwell": (64, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
          "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20)}
IMPLANTS = {"ptap": "psdm", "ntap": "nsdm"}
GDS_HEADER = b"\x00\x06\x00\x02"
ROUNDING = 0.001
LEAST_CONTACTS = 4


class InputError(Exception):
    pass


@dataclass
class Ring:
    name: str
    tap: str
    box: tuple
    width: float
    pitch: float


def parse_number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{what} {text!r} is not a finite number")
    return value


def parse_ring(fields):
    if len(fields) != 8:
        raise InputError(f"{len(fields)} fields, expected 8: NAME TAP X0 Y0 X1 Y1 WIDTH PITCH")
    name, tap = fields[0], fields[1]
    if tap not in IMPLANTS:
        raise InputError(f"unknown tap {tap!r}, expected ptap or ntap")
    x0, y0, x1, y1 = (parse_number(text, what) for text, what in zip(fields[2:6], ("X0", "Y0", "X1", "Y1")))
    width = parse_number(fields[6], "WIDTH")
    pitch = parse_number(fields[7], "PITCH")
    if x1 <= x0 or y1 <= y0:
        raise InputError(f"empty inner box {x0} {y0} {x1} {y1}")
    if width <= 0:
        raise InputError(f"width {width} is not positive")
    if pitch <= 0:
        raise InputError(f"pitch {pitch} is not positive")
    return Ring(name, tap, (x0, y0, x1, y1), width, pitch)


def read_rings(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as problem:
        raise InputError(f"{path}: cannot read the ring file: {problem.strerror}") from None
    except UnicodeDecodeError:
        raise InputError(f"{path}: the ring file is not text") from None
    rings = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        try:
            rings.append(parse_ring(text.split()))
        except InputError as problem:
            raise InputError(f"{path}:{number}: {problem}") from None
    if not rings:
        raise InputError(f"{path}: the ring file declares no ring")
    return rings


def read_layout(path, cell_name):
    try:
        with open(path, "rb") as handle:
            header = handle.read(len(GDS_HEADER))
    except OSError as problem:
        raise InputError(f"{path}: cannot read the layout: {problem.strerror}") from None
    if header != GDS_HEADER:
        raise InputError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        raise InputError(f"{path}: the GDS file does not read: {problem}") from None

    # top cell
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise InputError(f"{path}: no cell named {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = " ".join(sorted(top.name for top in tops)) or "none"
        raise InputError(f"{path}: {len(tops)} top cells ({names}), name one with --cell")
    return layout, tops[0]


def flat_region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def encloses(region, inner):
    # Kissing corners stay apart, so a loop joined only at a corner is open.
    for polygon in region.merged(True, 0).each():
        for hole in range(polygon.holes()):
            if (inner - db.Region(db.Polygon(list(polygon.each_point_hole(hole))))).is_empty():
                return True
    return False


def arc_position(point, left, bottom, right, top):
    width, height = right - left, top - bottom
    x = min(max(point.x, left), right)
    y = min(max(point.y, bottom), top)
    sides = ((math.hypot(point.x - x, point.y - bottom), x - left),
             (math.hypot(point.x - right, point.y - y), width + y - bottom),
             (math.hypot(point.x - x, point.y - top), width + height + right - x),
             (math.hypot(point.x - left, point.y - y), 2 * width + height + top - y))
    return min(sides)[1] % (2 * (width + height))


def largest_gap(contacts, band, centre_line):
    left, bottom, right, top = centre_line
    positions = sorted(arc_position(polygon.bbox().center(), left, bottom, right, top)
                       for polygon in contacts.merged().inside(band).each())
    if len(positions) < LEAST_CONTACTS:
        return len(positions), None
    perimeter = 2 * (right - left + top - bottom)
    gaps = [after - before for before, after in zip(positions, positions[1:])]
    gaps.append(positions[0] + perimeter - positions[-1])
    return len(positions), max(gaps)


def judge(layout, cell, ring):
    dbu = layout.dbu
    inner_box = db.DBox(*ring.box).to_itype(dbu)
    inner = db.Region(inner_box)
    band = db.Region(inner_box.enlarged(round(ring.width / dbu))) - inner
    half = ring.width / dbu / 2
    centre_line = (inner_box.left - half, inner_box.bottom - half, inner_box.right + half, inner_box.top + half)
    implant = IMPLANTS[ring.tap]
    reasons = []

    # closed loops
    tap = flat_region(layout, cell, "tap") & band
    if not encloses(tap & flat_region(layout, cell, implant), inner):
        if encloses(tap, inner):
            reasons.append(f"tap under {implant} is not a closed loop around the inner box")
        else:
            reasons.append("tap is not a closed loop around the inner box")
    for name in ("li", "met1"):
        if not encloses(flat_region(layout, cell, name) & band, inner):
            reasons.append(f"{name} is not a closed loop around the inner box")

    # well under an n ring
    if ring.tap == "ntap" and not (band - flat_region(layout, cell, "nwell")).is_empty():
        reasons.append("nwell does not cover the band")

    # contact gaps
    gaps = {}
    for name in ("licon", "mcon"):
        count, gap = largest_gap(flat_region(layout, cell, name), band, centre_line)
        if gap is None:
            reasons.append(f"too few {name} contacts ({count} of {LEAST_CONTACTS})")
            continue
        gaps[name] = gap * dbu
        if gaps[name] > ring.pitch + ROUNDING + 1e-9:
            reasons.append(f"{name} gap {gaps[name]:.3f} um exceeds the pitch {ring.pitch:.3f} um")

    heading = f"ring {ring.name} {ring.tap}:"
    if reasons:
        return False, f"{heading} open: {', '.join(reasons)}"
    return True, (f"{heading} closed, largest contact gap licon {gaps['licon']:.3f} um, "
                  f"mcon {gaps['mcon']:.3f} um, pitch {ring.pitch:.3f} um")


def main(arguments):
    parser = argparse.ArgumentParser(prog="ring_continuity",
                                     description="Judge that declared guard rings are closed and contacted.")
    parser.add_argument("layout", help="GDS file")
    parser.add_argument("rings", help="ring declarations, NAME TAP X0 Y0 X1 Y1 WIDTH PITCH a line")
    parser.add_argument("--cell", help="cell to judge, needed when the layout has several top cells")
    options = parser.parse_args(arguments)
    try:
        if not os.path.isfile(options.layout):
            raise InputError(f"{options.layout}: no such layout file")
        rings = read_rings(options.rings)
        layout, cell = read_layout(options.layout, options.cell)
    except InputError as problem:
        print(f"ring_continuity: {problem}", file=sys.stderr)
        return 2

    closed = 0
    for ring in rings:
        verdict, line = judge(layout, cell, ring)
        closed += verdict
        print(line)
    print(f"cell {cell.name}: {len(rings)} rings declared, {closed} closed, {len(rings) - closed} open")
    return 0 if closed == len(rings) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
