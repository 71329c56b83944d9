=========================
TMA2X2 drawn gain cells
=========================

1. Drawing
==========

Each gain cell is a CS device with its cascode straight above it, drawn in
Magic with the kit's device generators. Both cells are drawn by one procedure
in ``layout/gain_cell.tcl``, and ``layout/gain_cell_t1.tcl`` and
``layout/gain_cell_t2.tcl`` hold only the values of their own cell (finger
count and widths, cmim unit and bus widths). The two tap rings share the row
between the devices.
The d bus lies above the cascode, the vss bus below the CS device, and the
vcas decoupling (2 by 2 cmim units) below the vss bus. The g and vcas ports are
on Metal2 columns at the left-hand side, d on the d bus and vss on the vss bus.

The table gives the cells as drawn.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Item
     - gain_cell_t1
     - gain_cell_t2
   * - Size
     - 55.0 by 74.5 um
     - 40.0 by 59.0 um
   * - CS device (M1)
     - 50 fingers of 2 um
     - 25 fingers of 2 um
   * - Cascode device (M2)
     - 50 fingers of 2.5 um
     - 25 fingers of 4 um
   * - vcas decoupling (C1)
     - four 26 um cmim units
     - four 18.5 um cmim units
   * - d bus, Metal3
     - 4.5 um
     - 2.5 um
   * - vss bus, Metal3 over a Metal4 plate
     - 4 um
     - 4 um
   * - Series gate resistance, CS and cascode
     - 1.55 and 1.62 ohm
     - 1.62 and 2.05 ohm

The gate resistance is computed in the note "TMA2X2 gate resistance of the
cells", section 2.

The figures show both cells as drawn, rendered from their GDS by
``scripts/render_layout.py`` (``make pictures``) with the vias and implants
left out. The devices are at the top and the vcas cmim units below them.

.. figure:: layout_gain_cell_t1.png
   :width: 60%

   gain_cell_t1, 55.0 by 74.5 um

.. figure:: layout_gain_cell_t2.png
   :width: 60%

   gain_cell_t2, 40.0 by 59.0 um

2. Wiring
=========

Source and drain contacts are cut to two a strip (0.5 um of Metal1), and the
4 um cascode fingers of gain_cell_t2 keep the generator's floor of 20 percent
(0.77 um). Each strip is strapped from the outer end of its contact only. CS
sources go down to vss and cascode drains go up to d in Metal3 straps 0.2 um
wide. Each CS drain goes straight up to the cascode source above it, and a
Metal3 bar over the shared tap row joins these straps into cs_drain. No two
nets run side by side in Metal3, and d stays on the far side of the cascode
from cs_drain. The tap rings are set 1 um back from the gate buses and carry
Metal1 only over their contacts.

The gate buses are Metal1 and Metal2, joined at both ends by Metal2 columns
0.6 um wide. A Metal5 bar from the left-hand g column to the right-hand one
over the CS was tried in a scratch extraction of the layout of revision
89abdfa and added about 3 fF to g in gain_cell_t1, so it is left out. The right-hand vcas column is tied to the decoupling through a
Metal4 riser.

The buses and straps are sized at the maximum current densities of the SG13G2
Process Specification, Rev. 1.2, section 2.15. The d bus carries 9 mA in
gain_cell_t1 and 5 mA in gain_cell_t2 at 2 mA/um, which is 1.5 times the
cells' 6 and 3 mA. A strip carries two fingers' 0.24 mA at 6 mA, against
0.6 mA for a 0.2 um Metal3 strap, 0.4 mA a Via1 or Via2 and 0.3 mA a contact
(two a strip).

3. Wiring capacitance
=====================

The table gives every capacitor between nets of the extracted cells, from
``signoff extract signoff/gain_cell_t1.toml gain_cell_t1`` and the same for
gain_cell_t2 on revision ecda392, which write ``build/extracted/CELL.spice``.
They are Magic's wiring capacitances of the drawn layout of this release, and
they equal those of the first extraction on revision 6a91146 to the last
digit. The device capacitances are in the
models and not in the table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Nets
     - gain_cell_t1
     - gain_cell_t2
   * - g to vss
     - 13.35 fF
     - 7.20 fF
   * - g to cs_drain
     - 3.59 fF
     - 1.83 fF
   * - g to vcas
     - 0.77 fF
     - 0.41 fF
   * - g to d
     - none
     - none
   * - d to cs_drain
     - 4.83 fF
     - 3.47 fF
   * - d to vcas
     - 3.65 fF
     - 2.00 fF
   * - d to vss
     - 3.53 fF
     - 1.72 fF
   * - cs_drain to vss
     - 6.54 fF
     - 3.50 fF
   * - cs_drain to vcas
     - 3.36 fF
     - 1.76 fF
   * - vcas to vss
     - 32.31 fF
     - 23.34 fF

The next table sums them for the two line nodes of a cell and sets them
against the wiring aims of the cells. The aims were set on revision 6a91146
from the padding that the line nodes then held, about 37 fF at the tier-1
gate and 12 to 24 fF at the tier-1 drains. Capacitance from cs_drain to d
lands on the line node as drain capacitance. In this release the coils'
capacitance to substrate fills those nodes, and the lines were retuned with
the cells' wiring in. The aims of gain_cell_t2 are about half
of those of gain_cell_t1.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Sum
     - gain_cell_t1
     - Aim
     - gain_cell_t2
     - Aim
   * - g to every other net
     - 17.71 fF
     - 20 fF
     - 9.44 fF
     - 10 fF
   * - d to every other net
     - 12.01 fF
     - 15 fF
     - 7.19 fF
     - 7.5 fF
   * - d to cs_drain
     - 4.83 fF
     - 5 fF
     - 3.47 fF
     - 2.5 fF

Every sum is within its aim except d to cs_drain in gain_cell_t2. Of its
3.47 fF, 2.84 fF lies between the source and drain strips of the generated
cascode itself, whose contacts the generator will not cut below 20 percent of
the finger width. The note "Cascode drain to cs_drain coupling at the contact
floor" describes it.
