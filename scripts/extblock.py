# ------------------------------------------------------------------
# extblock.py   EXTBlock over the rppd resistors of a Magic GDS
# ------------------------------------------------------------------

# Magic writes rppd without its EXTBlock (111/0), and without it the
# resistor is no device to LVS. The block goes into each resistor's own
# cell, 0.18 um around its poly (GatPoly heads and the POLYRES body) as
# in the kit's rppd cell, with gaps
# under 0.4 um between strips closed to keep EXTB.b.

import klayout.db as db

layout = db.Layout()
layout.read(gds)
micron = int(round(1 / layout.dbu))
poly_layers = [layout.layer(5, 0), layout.layer(128, 0)]
block_layer = layout.layer(28, 0)
extb_layer  = layout.layer(111, 0)

count = 0
for cell in layout.each_cell():
    salblock = db.Region(cell.shapes(block_layer))
    if salblock.is_empty():
        continue
    poly = db.Region()
    for layer in poly_layers:
        poly += db.Region(cell.shapes(layer))
    poly = poly.merged().interacting(salblock)
    block = poly.sized(int(0.38 * micron)).sized(-int(0.2 * micron)).merged()
    cell.shapes(extb_layer).insert(block)
    count += 1

if count == 0:
    raise RuntimeError(f"extblock: no rppd in {gds}")
layout.write(gds)
print(f"extblock: EXTBlock in {count} resistor cells of {gds}")
