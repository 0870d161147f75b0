#!/usr/bin/env python3
"""Add EXTBlock (111/0) over every poly resistor in a GDS that Magic wrote.

Magic's IHP SG13G2 technology writes rppd and rhigh without EXTBlock, so the
kit's DRC deck fails Rppd.d and Magic itself, reading the GDS back for LVS, does
not see the resistor.  This adds, in each cell, the GatPoly polygon of each
resistor body (PolyRes 128/0 under SalBlock 28/0 and pSD 14/0) grown by
0.18 um, the enclosure that Rppd.d asks; pieces closer than EXTB.b's 0.31 um are
merged.  It then checks the flattened layout: every resistor body must lie under
EXTBlock, or it exits non-zero.  Magic writes rhigh without nSD as well, and the
GDS then no longer tells it from an rppd: this adds no nSD.  Sescap draws no
rhigh.

    python tools/gds_extblock.py build/gds/CELL.gds     (edits the file in place)

Needs the klayout Python module ($PYTHON_EXE on this machine).
"""
import os
import sys

import klayout.db as db

GATPOLY = (5, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18   # Rppd.d: EXTBlock enclosure of GatPoly
SPACE_UM = 0.31       # EXTB.b: EXTBlock space or notch


def region(layout, cell, lp, flat=False):
    li = layout.find_layer(*lp)
    if li is None:
        return db.Region()
    if flat:
        return db.Region(cell.begin_shapes_rec(li))
    return db.Region(cell.shapes(li))


def bodies(layout, cell, flat=False):
    """Resistor bodies: PolyRes under SalBlock and pSD."""
    r = region(layout, cell, POLYRES, flat)
    return r & region(layout, cell, SALBLOCK, flat) & region(layout, cell, PSD, flat)


def main(path):
    layout = db.Layout()
    layout.read(path)
    dbu = layout.dbu
    enc = int(round(ENCLOSURE_UM / dbu))
    half_space = int(round(SPACE_UM / 2 / dbu))
    ext_li = layout.layer(*EXTBLOCK)
    cells = 0
    for cell in layout.each_cell():
        body = bodies(layout, cell)
        if body.is_empty():
            continue
        poly = (region(layout, cell, GATPOLY) + region(layout, cell, POLYRES)).merged()
        ext = poly.interacting(body).sized(enc)
        ext = ext.sized(half_space).sized(-half_space)  # merge across gaps under EXTB.b
        ext = (ext + region(layout, cell, EXTBLOCK)).merged()
        cell.shapes(ext_li).clear()
        cell.shapes(ext_li).insert(ext)
        cells += 1

    # Check on the flattened layout: no resistor body outside EXTBlock.
    bad = 0
    total = 0
    for top in layout.top_cells():
        body = bodies(layout, top, flat=True).merged()
        total += body.count()
        uncovered = body - region(layout, top, EXTBLOCK, flat=True)
        bad += uncovered.count()
    if bad:
        sys.exit(f"{path}: {bad} resistor bodies left outside EXTBlock")

    tmp = path[:-4] + ".tmp.gds"
    layout.write(tmp)
    os.replace(tmp, path)
    print(f"{path}: EXTBlock over {total} resistor bodies, drawn in {cells} cells")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: gds_extblock.py FILE.gds")
    main(sys.argv[1])
