# ==============================================================================
# extblock.py  Add EXTBlock over Magic's rppd cells
# ==============================================================================

# Magic writes rppd without EXTBlock (111/0), which the kit's rule deck and
# LVS need. Each rppd cell gets the layer over its poly, 0.2 um wider at the
# sides and 0.18 um longer at the ends, as the kit's own rppd cell has it.

import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = [layout.find_layer(5, 0), layout.find_layer(128, 0)]
block = layout.layer(111, 0)

for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    bounds = db.Box()
    for index in poly:
        if index is not None:
            bounds += cell.bbox_per_layer(index)
    if not bounds.empty():
        cell.shapes(block).insert(bounds.enlarged(round(0.2 / layout.dbu), round(0.18 / layout.dbu)))

layout.write(path)
