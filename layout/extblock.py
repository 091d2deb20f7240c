#!/usr/bin/env python3
import sys

import klayout.db as db

POLYRES = (128, 0)
EXTBLOCK = (111, 0)
MARGIN_UM = 0.2

# Magic writes the rppd body without the EXTBlock marker that the kit's decks
# need to see a resistor there, so the marker is added over each PolyRes shape.
def main():
    if len(sys.argv) != 3:
        print("usage: extblock.py IN.gds OUT.gds", file=sys.stderr)
        return 2
    layout = db.Layout()
    layout.read(sys.argv[1])
    polyres = layout.find_layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    margin = int(round(MARGIN_UM / layout.dbu))
    added = 0
    if polyres is not None:
        for cell in layout.each_cell():
            region = db.Region(cell.shapes(polyres))
            if not region.is_empty():
                cell.shapes(extblock).insert(region.sized(margin))
                added += region.count()
    layout.write(sys.argv[2])
    print(f"extblock: marked {added} resistor bodies")
    return 0


if __name__ == "__main__":
    sys.exit(main())
