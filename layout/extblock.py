"""Adds EXTBlock (111/0) over each rppd of a Magic GDS, which Magic leaves out.

Usage: python3 layout/extblock.py GDS CELL
The block covers the resistor's body and heads with the 0.18 um margin of Rppd.d; the file is
rewritten in place. Magic's own GDS reader needs the block to see the resistor at all.
"""
import sys

import klayout.db as db

POLYRES = (128, 0)
GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
MARGIN_UM = 0.18


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: extblock.py GDS CELL")
    path, cellname = argv[1], argv[2]
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        sys.exit(f"extblock.py: cannot read {path}: {err}")
    top = layout.cell(cellname)
    if top is None:
        sys.exit(f"extblock.py: {path} has no cell {cellname}")
    polyres = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    if polyres.is_empty():
        sys.exit(f"extblock.py: {cellname} has no resistor body ({POLYRES[0]}/{POLYRES[1]})")
    poly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    bodies = (polyres + poly.interacting(polyres)).merged()
    margin = int(round(MARGIN_UM / layout.dbu))
    block = db.Region()
    for body in bodies.each():
        block.insert(body.bbox().enlarged(margin, margin))
    top.shapes(layout.layer(*EXTBLOCK)).insert(block.merged())
    layout.write(path)
    print(f"extblock.py: {block.count()} resistors blocked in {cellname}")


if __name__ == "__main__":
    main(sys.argv)
