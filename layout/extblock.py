#!/usr/bin/env python3
import sys

import klayout.db as db

POLYRES = (128, 0)
SALBLOCK = (28, 0)
GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
MARGIN_UM = 0.18

# Magic writes the rppd body without the EXTBlock marker that the kit's decks
# need to see a resistor there (its rsil cells have one). The marker is added
# over the poly of each salicide-blocked PolyRes body, heads included, as
# Magic draws it on rsil.
def main():
    if len(sys.argv) != 3:
        print("usage: extblock.py IN.gds OUT.gds", file=sys.stderr)
        return 2
    layout = db.Layout()
    layout.read(sys.argv[1])
    polyres, salblock, gatpoly = (layout.find_layer(*pair) for pair in (POLYRES, SALBLOCK, GATPOLY))
    extblock = layout.layer(*EXTBLOCK)
    margin = int(round(MARGIN_UM / layout.dbu))
    added = 0
    if None not in (polyres, salblock, gatpoly):
        for cell in layout.each_cell():
            bodies = db.Region(cell.shapes(polyres)).interacting(db.Region(cell.shapes(salblock)))
            poly = db.Region(cell.shapes(gatpoly)) + bodies
            for body in bodies.each():
                extent = poly.merged().interacting(db.Region(body)).bbox()
                cell.shapes(extblock).insert(extent.enlarged(margin, margin))
                added += 1
    layout.write(sys.argv[2])
    print(f"extblock: marked {added} resistor bodies")
    return 0


if __name__ == "__main__":
    sys.exit(main())
