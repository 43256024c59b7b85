"""Add EXTBlock (111/0) over every rppd that Magic wrote, in place: Magic's GDS leaves it out."""

import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
extblock = layout.layer(111, 0)
psd = layout.layer(14, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd_"):
        cell.shapes(extblock).insert(db.Region(cell.shapes(psd)).bbox())
layout.write(path)
