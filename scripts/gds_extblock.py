"""Add EXTBlock (111/0) over the poly resistors of a GDS written by Magic (layout/core.tcl)."""
import sys

import klayout.db as db

# Magic's IHP SG13G2 technology leaves EXTBlock out of the GDS that it writes, so an rppd is no device
# for the kit's rules or for extraction (trap listed by `signoff help drawn`).
path = sys.argv[1]                        # FILE.gds, rewritten in place
layout = db.Layout()
layout.read(path)
poly = layout.layer(5, 0)
ext = layout.layer(111, 0)
n = 0
for cell in layout.each_cell():
    # the resistor cells that layout/core.tcl draws with the kit's generator
    if not cell.name.startswith("rp_"):
        continue
    box = cell.bbox_per_layer(poly)
    if box.empty():
        sys.exit(f"gds_extblock: cell {cell.name} has no poly")
    # the cell's poly grown by 0.18 um, as the kit's cifout rule does
    cell.shapes(ext).insert(box.enlarged(180, 180))  # database units of 1 nm
    n += 1
if n == 0:
    sys.exit("gds_extblock: no resistor cell (rp_*) found")
layout.write(path)
print(f"gds_extblock: EXTBlock added to {n} resistor cells of {path}")
