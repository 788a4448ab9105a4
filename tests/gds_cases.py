#!/usr/bin/env python3
import json
import sys

import klayout.db as db


def write_case(path, cells):
    layout = db.Layout()
    layout.dbu = 0.001
    made = {name: layout.create_cell(name) for name in cells}
    for name, content in cells.items():
        for layer, datatype, *box in content.get("boxes", []):
            made[name].shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
        for child, x, y in content.get("instances", []):
            placement = db.DCellInstArray(made[child].cell_index(), db.DTrans(db.DVector(x, y)))
            made[name].insert(placement)
    layout.write(path)


# Stdin holds {path: {cell: {"boxes": [[layer, datatype, x1, y1, x2, y2]], "instances": [[cell, x, y]]}}}
for path, cells in json.load(sys.stdin).items():
    write_case(path, cells)
