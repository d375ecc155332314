# ============================================================================
# extblock.py  adds EXTBlock over Magic's poly resistors
# ============================================================================
"""Magic writes rppd and rhigh without EXTBlock (111/0), which the kit's decks need to see a resistor."""

import sys

import klayout.db as db

POLY, POLY_RESISTOR, EXTBLOCK = (5, 0), (128, 0), (111, 0)
ENCLOSURE_NM = 180


def add_extblock(source, target, top):
    layout = db.Layout()
    layout.read(source)
    if not layout.has_cell(top):
        raise SystemExit(f"{source} has no cell {top}")
    cell = layout.cell(top)
    bodies, poly = db.Region(), db.Region()
    bodies.insert(cell.begin_shapes_rec(layout.layer(*POLY_RESISTOR)))
    poly.insert(cell.begin_shapes_rec(layout.layer(*POLY)))
    resistors = (poly + bodies).merged().interacting(bodies)
    block = resistors.sized(round(ENCLOSURE_NM / 1000 / layout.dbu))
    cell.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(target)
    print(f"{target}: EXTBlock over {resistors.count()} resistors")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: extblock.py SOURCE.gds TARGET.gds TOP")
    add_extblock(*sys.argv[1:])
