"""Adds the implant marks that Magic leaves out of the kit's poly resistors.

Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without nSD (7/0).
Both cover the resistor body (PolyRes) by 0.18 um. Over the contact heads too, they
would make Magic's GDS reader take the heads for the body and short the resistor.
"""

import sys

import klayout.db as db

EXTBLOCK = (111, 0)
NSD = (7, 0)
POLYRES = (128, 0)
MARGIN_UM = 0.18


def mark(path):
    layout = db.Layout()
    layout.read(path)
    body_layer = layout.layer(*POLYRES)
    margin = round(MARGIN_UM / layout.dbu)
    marked = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue
        body = db.Region(cell.shapes(body_layer)).merged().sized(margin)
        if body.is_empty():
            sys.exit(f"{path}: resistor cell {cell.name} has no PolyRes")
        cell.shapes(layout.layer(*EXTBLOCK)).insert(body)
        if kind == "rhigh":
            cell.shapes(layout.layer(*NSD)).insert(body)
        marked += 1
    if not marked:
        sys.exit(f"{path}: no rppd or rhigh cell found")
    layout.write(path)
    print(f"{path}: marked {marked} resistor cells")


if __name__ == "__main__":
    for path in sys.argv[1:]:
        mark(path)
