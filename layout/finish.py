"""Add the EXTBlock layer that Magic leaves out of its rppd cells, and write the final GDS."""

import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18  # Rppd.d


def finish(source, target):
    layout = db.Layout()
    layout.read(source)
    poly = layout.layer(*POLY)
    marker = layout.layer(*POLYRES)
    block = layout.layer(*EXTBLOCK)
    grow = round(ENCLOSURE_UM / layout.dbu)
    blocked = 0
    for cell in layout.each_cell():
        if cell.shapes(marker).is_empty():
            continue
        # one block over the heads and the body, so no notch opens between them (EXTB.b)
        body = (db.Region(cell.shapes(poly)) + db.Region(cell.shapes(marker))).bbox()
        region = db.Region(body).sized(grow)
        cell.shapes(block).clear()
        cell.shapes(block).insert(region)
        blocked += 1
    if not blocked:
        raise SystemExit(f"{source}: no rppd cell found")
    layout.write(target)
    print(f"{target}: EXTBlock added to {blocked} resistor cells")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: finish.py SOURCE.gds TARGET.gds")
    finish(sys.argv[1], sys.argv[2])
