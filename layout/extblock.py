"""Add EXTBlock (111/0) over each rppd that Magic wrote, which leaves that layer out of its GDS."""
import sys

import klayout.db as db

SALBLOCK = (28, 0)
POLYRES = (52, 0)
EXTBLOCK = (111, 0)

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
salblock = layout.find_layer(*SALBLOCK)
polyres = layout.find_layer(*POLYRES)
extblock = layout.layer(*EXTBLOCK)
if polyres is None:
    sys.exit(f"{path}: no rppd body (52/0)")
count = 0
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(polyres))
    if bodies.is_empty():
        continue
    cover = db.Region(cell.shapes(salblock)) if salblock is not None else db.Region()
    cover = (cover + bodies).merged()
    cell.shapes(extblock).insert(cover)
    count += 1
layout.write(path)
print(f"EXTBlock added in {count} cell(s)")
