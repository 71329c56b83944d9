# ------------------------------------------------------------------
# extblock.py   EXTBlock and rhigh nSD for Magic's poly resistors
# ------------------------------------------------------------------

# Magic writes rppd and rhigh without their EXTBlock (111/0), and rhigh
# also without its nSD (7/0), so that LVS finds no rppd and takes an
# rhigh for one. A resistor is poly (GatPoly heads and the POLYRES
# body) under SalBlock, in whatever cell holds it. The block goes into
# that cell, 0.18 um around the poly as in the kit's cells, with gaps
# under 0.4 um between strips closed to keep EXTB.b.
#
# The two are drawn alike, so an rhigh is known by the "rhigh" text on
# HeatRes (52/0) over its body, which the kit's cell carries and
# layout/core_parts.tcl adds. It gets nSD equal to the pSD that Magic
# draws 0.18 um around its poly. Strips that already have their block
# or nSD, such as the kit's own cells, are left as they are.

import klayout.db as db

layout = db.Layout()
layout.read(gds)
micron = int(round(1 / layout.dbu))
poly_layers = [layout.layer(5, 0), layout.layer(128, 0)]
block_layer = layout.layer(28, 0)
extb_layer  = layout.layer(111, 0)
nsd_layer   = layout.layer(7, 0)
heat_layer  = layout.layer(52, 0)

found  = 0
count  = 0
rhighs = 0
for cell in layout.each_cell():
    salblock = db.Region(cell.shapes(block_layer))
    if salblock.is_empty():
        continue
    poly = db.Region()
    for layer in poly_layers:
        poly += db.Region(cell.shapes(layer))
    poly = poly.merged().interacting(salblock)
    if poly.is_empty():
        continue
    found += 1

    # EXTBlock
    bare = poly.not_inside(db.Region(cell.shapes(extb_layer)))
    if not bare.is_empty():
        block = bare.sized(int(0.38 * micron)).sized(-int(0.2 * micron)).merged()
        cell.shapes(extb_layer).insert(block)
        count += 1

    # nSD of rhigh
    marks = db.Texts(cell.shapes(heat_layer)).with_text("rhigh", False)
    rhigh = poly.interacting(marks).not_interacting(db.Region(cell.shapes(nsd_layer)))
    if not rhigh.is_empty():
        cell.shapes(nsd_layer).insert(rhigh.sized(int(0.18 * micron)).merged())
        rhighs += rhigh.count()

if found == 0:
    raise RuntimeError(f"extblock: no rppd or rhigh in {gds}")
layout.write(gds)
print(f"extblock: EXTBlock in {count} resistor cells and nSD on {rhighs} rhigh strips of {gds}")
