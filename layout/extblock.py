# ---------------------------------------------------------------------------
# extblock.py: EXTBlock on the rppd and rhigh cells of a GDS, nSD on rhigh's
# ---------------------------------------------------------------------------
# Magic writes rppd and rhigh without EXTBlock (111/0) and rhigh without nSD
# (7/0). The kit's cells draw EXTBlock over GatPoly and PolyRes, 0.20 um wider
# in x and 0.18 um in y, and rhigh's nSD over GatPoly, 0.18 um wider each way.
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
extblock = layout.layer(111, 0)
gatpoly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
nsd = layout.layer(7, 0)
count = {"rppd": 0, "rhigh": 0}
for cell in layout.each_cell():
    kind = next((name for name in count if cell.name.startswith(name)), None)
    if kind is None:
        continue
    body = cell.bbox_per_layer(gatpoly) + cell.bbox_per_layer(polyres)
    cell.shapes(extblock).insert(body.enlarged(200, 180))
    if kind == "rhigh":
        cell.shapes(nsd).insert(cell.bbox_per_layer(gatpoly).enlarged(180, 180))
    count[kind] += 1
layout.write(path)
print("EXTBlock added to %d rppd and %d rhigh cells, nSD to the rhigh cells" % (count["rppd"], count["rhigh"]))
