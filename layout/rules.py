#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# RULES
TIE_REACH = 20.0
CIRCLE_POINTS = 256

WIDE_RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    WIDE_RULES += [(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
                   (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


class InputError(Exception):
    pass


def load(path, cell_name):
    file = Path(path)
    if not file.is_file():
        raise InputError(f"{path}: no such file")
    if file.stat().st_size == 0:
        raise InputError(f"{path}: file is empty")
    layout = db.Layout()
    try:
        layout.read(str(file))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unknown format"
        raise InputError(f"{path}: cannot read layout ({reason})") from None

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise InputError(f"{path}: no cell named {cell_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise InputError(f"{path}: layout holds no cells")
        if len(tops) > 1:
            names = ", ".join(sorted(top.name for top in tops))
            raise InputError(f"{path}: several top cells ({names}), choose one with --cell")
        cell = tops[0]
    if cell.bbox().empty():
        raise InputError(f"{path}: cell {cell.name} is empty")
    return layout, cell


class Flat:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def to_dbu(self, microns):
        return round(microns / self.layout.dbu)

    def place(self, box):
        box = box.to_dtype(self.layout.dbu)
        return f"({box.left:.3f},{box.bottom:.3f};{box.right:.3f},{box.top:.3f})"


def circle(radius):
    # Vertices sit outside the radius so that every edge is tangent to the true circle.
    outer = radius / math.cos(math.pi / CIRCLE_POINTS)
    points = []
    for index in range(CIRCLE_POINTS):
        angle = 2 * math.pi * (index + 0.5) / CIRCLE_POINTS
        points.append(db.Point(round(outer * math.cos(angle)), round(outer * math.sin(angle))))
    return db.Polygon(points)


def latchup_b(flat):
    activ = flat.region(ACTIV)
    psd = flat.region(PSD)
    not_pwell = flat.region(NWELL) + flat.region(PWELL_BLOCK)

    n_plus = activ - psd - flat.region(NSD_BLOCK) - not_pwell
    ties = ((activ & psd) - not_pwell).interacting(flat.region(CONT))
    reach = ties.minkowski_sum(circle(flat.to_dbu(TIE_REACH)))

    # Every part of an N+ area is measured. The kit's deck only flags an area that misses the
    # reach entirely, and it counts a tap without a contact as a tie.
    lines = []
    for polygon in (n_plus - reach).each_merged():
        lines.append(f"LU.b N+Activ {flat.place(polygon.bbox())} um lies more than "
                     f"{TIE_REACH:g} um from a substrate tie")
    return lines


def edge_key(edge):
    return tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y))))


def wide_spacing(flat, rule, layer_name, width, run, space):
    metal = flat.region(METALS[layer_name])
    source = metal - flat.region(IND) if layer_name == "TopMetal2" else metal
    half = flat.to_dbu(width / 2)
    wide = source.sized(-half).sized(half)

    # Shielding is off because KLayout lets a touching edge of the wide part itself shield the
    # measurement, which hides the space between two wide lines and the notch beside a wide arm.
    limit = flat.to_dbu(space)
    projection = flat.to_dbu(run) + 1
    found = metal.separation_check(wide, limit, False, db.Metrics.Euclidian, None, projection, None, False)

    pairs = {}
    for pair in found.each():
        key = tuple(sorted((edge_key(pair.first), edge_key(pair.second))))
        pairs.setdefault(key, pair)

    lines = []
    for pair in sorted(pairs.values(), key=lambda pair: (pair.bbox().left, pair.bbox().bottom)):
        distance = pair.distance() * flat.layout.dbu
        lines.append(f"{rule} {layer_name} {flat.place(pair.bbox())} um space {distance:.3f} um "
                     f"below {space:g} um")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules.")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    arguments = parser.parse_args()

    try:
        layout, cell = load(arguments.gds, arguments.cell)
    except InputError as error:
        print(f"rules.py: error: {error}", file=sys.stderr)
        return 2
    flat = Flat(layout, cell)

    results = [("LU.b", "N+Activ", latchup_b(flat))]
    for rule, layer_name, width, run, space in WIDE_RULES:
        results.append((rule, layer_name, wide_spacing(flat, rule, layer_name, width, run, space)))

    for rule, layer_name, lines in results:
        for line in lines:
            print(line)

    total = 0
    for rule, layer_name, lines in results:
        count = len(lines)
        total += count
        print(f"{rule} {layer_name}: {count} violation{'' if count == 1 else 's'}")
    print(f"{cell.name}: {total} violation{'' if total == 1 else 's'} in total")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
