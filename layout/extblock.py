"""Adds EXTBlock (111/0) over every rppd body of a GDS that Magic wrote, in place.

Magic writes rppd without the EXTBlock that the kit's rule decks need to see a resistor. An rppd
body is the PolyRes marker (128/0) under SalBlock (28/0); rsil has no SalBlock there and is left
alone. The block grows 0.18 um past the body, as the kit's own cell draws it.
"""
import sys

import klayout.db as db

POLYRES = (128, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    polyres = layout.layer(*POLYRES)
    salblock = layout.layer(*SALBLOCK)
    extblock = layout.layer(*EXTBLOCK)
    grow = int(round(GROW_UM / layout.dbu))
    added = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres)) & db.Region(cell.shapes(salblock))
        if bodies.is_empty():
            continue
        cell.shapes(extblock).insert(bodies.sized(grow))
        added += bodies.count()
    layout.write(path)
    return added


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: extblock.py LAYOUT.gds")
    print(f"{sys.argv[1]}: EXTBlock over {add_extblock(sys.argv[1])} rppd bodies")
