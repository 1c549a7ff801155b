# ---------------------------------------------------------------------------
# extblock.py: EXTBlock on the rppd cells of a GDS
# ---------------------------------------------------------------------------
# Magic writes rppd without EXTBlock (111/0); the kit's rppd cell draws it over
# GatPoly and PolyRes, 0.20 um wider in x and 0.18 um in y.
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
extblock = layout.layer(111, 0)
gatpoly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    body = cell.bbox_per_layer(gatpoly) + cell.bbox_per_layer(polyres)
    cell.shapes(extblock).insert(body.enlarged(200, 180))
    count += 1
layout.write(path)
print("EXTBlock added to %d rppd cells" % count)
