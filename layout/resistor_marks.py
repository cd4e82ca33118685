# ------------------------------------------------------------------------------
# resistor_marks.py  Adds EXTBlock and nSD to Magic's poly resistors
# ------------------------------------------------------------------------------
# Magic's GDS output leaves out the EXTBlock over rppd and rhigh and the nSD
# over rhigh. Both are drawn back here as the kit's technology file means them:
# the body and its contact heads, grown by 0.18 um.
import sys

import klayout.db as db

BODY      = (128, 0)
POLY      = (5, 0)
NSD       = (7, 0)
EXT_BLOCK = (111, 0)
GROW_NM   = 180
MERGE_NM  = 155


def marks(layout, cell):
    body = db.Region(cell.begin_shapes_rec(layout.layer(*BODY)))
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*POLY)))
    return (body + poly.interacting(body)).merged().sized(GROW_NM).sized(MERGE_NM).sized(-MERGE_NM)


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    found = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rhigh", "rppd"):
            continue
        region = marks(layout, cell)
        if region.is_empty():
            sys.exit(f"resistor cell {cell.name} has no body on {BODY}")
        cell.shapes(layout.layer(*EXT_BLOCK)).insert(region)
        if kind == "rhigh":
            cell.shapes(layout.layer(*NSD)).insert(region)
        found += 1
    layout.write(target)
    print(f"resistor_marks: {found} resistor cells marked in {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: resistor_marks.py SOURCE.gds TARGET.gds")
    main(*sys.argv[1:])
