"""Marks each rppd that Magic wrote with EXTBlock (111/0), which the kit's LVS needs and Magic leaves out."""

import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(5, 0)
block = layout.layer(111, 0)

marked = 0
for cell in layout.each_cell():
    if cell.name.startswith("rppd_"):
        cell.shapes(block).insert(cell.bbox_per_layer(poly))
        marked += 1
if not marked:
    sys.exit(f"{path}: no rppd cell found")
layout.write(path)
print(f"{path}: EXTBlock on {marked} rppd cells")
