==============================
TMA2X2 drawn bias generator
==============================

1. Drawing
==========

bias_gen is drawn in Magic by ``layout/bias_gen.tcl`` with the kit's device
generators and placed by hand. The replicas are drawn by the procedure that
draws the CS device and cascode of the gain cells (``draw_pair`` in
``layout/gain_cell.tcl``). Magic writes the rppd resistors
without their EXTBlock, so ``make layout`` adds it in KLayout with
``scripts/extblock.py``. The cell is 194.9 by 195.4 um (38,082 um2).

The PMOS array fills the west side of the cell, over three rows of smaller
devices: the MN row at the bottom, then the control row and the switch row. A
spine of Metal3 trunks runs up the east side of the array. East of the spine
a strip holds the resistors and the two replicas, whose outputs leave from the
east edge, the edge that faces the gain cells. The vcas capacitor takes the
south-east corner, under the strip and over the lower part of the spine. vdd
and vss run as buses of Metal3 and Metal4 along the north and south edges.

The table gives the blocks and their positions, in um from the cell's lower
left corner.

.. list-table::
   :header-rows: 1
   :widths: 22 40 19 19

   * - Block
     - Devices
     - x
     - y
   * - vss bus
     - 
     - 0 to 194.9
     - 0 to 4.0
   * - MN row
     - MN1, MN2, two dummies
     - 5.5 to 111.6
     - 5.5 to 23.6
   * - Control row
     - enable inverter, pull-downs MPD and MSW, start-up detector and NOR
       kick, off clamps, MRX, vcas clamp
     - 6.2 to 83.1
     - 24.3 to 48.6
   * - Switch row
     - trim inverters, transmission gates and pull-ups of the DAC legs
     - 6.2 to 40.3
     - 48.9 to 61.6
   * - PMOS array
     - MP1, MP2, MSD, both DACs and their dummies, six rows of 66 fingers
     - 5.5 to 163.6
     - 62.2 to 190.2
   * - Spine
     - Metal3 trunks of 12 nets, then the vdd and vss trunks of the east side
     - 164.8 to 179.0
     - 3.0 to 191.4
   * - Resistors
     - RSIL and RPPD, RX, RVC
     - 181.5 to 194.1
     - 72.3 to 136.1
   * - Replicas
     - MR2 and MR2C, then MR1 and MR1C above them
     - 183.4 to 190.7
     - 150.3 to 184.3
   * - CVC
     - 2 by 2 cmim units of 28.5 um
     - 134.4 to 194.4
     - 0.6 to 61.2
   * - vdd bus
     - 
     - 0 to 194.9
     - 190.4 to 195.4

The figure shows the cell as drawn, rendered from its GDS by
``scripts/render_layout.py`` (``make pictures``) with the vias and implants
left out.

.. figure:: layout_bias_gen.png
   :width: 80%

   bias_gen, 194.9 by 195.4 um

2. Ports
========

Every port is labelled on a metal shape of the top cell. The table gives the
ports, in the order of the subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 16 22 16 46

   * - Port
     - Layer
     - Edge
     - Position (um)
   * - vdd
     - Metal3 and Metal4
     - north
     - bus from y = 190.4 to 195.4, full width
   * - vss
     - Metal3 and Metal4
     - south
     - bus from y = 0 to 4.0, full width
   * - en
     - Metal2, 0.3 um
     - west
     - y = 25.85
   * - trim[3] to trim[0]
     - Metal2, 0.3 um
     - west
     - y = 57.05, 56.45, 55.85, 55.25
   * - vb1
     - Metal3, 1.5 um
     - east
     - y = 183.56
   * - vb2
     - Metal3, 1.5 um
     - east
     - y = 163.96
   * - vcas
     - Metal2, 0.5 um
     - east
     - y = 180.59

3. Matching
===========

Every finger of the PMOS array is the 16u x 2u unit of the mirror diode MP2,
with its gate contact on top and the same orientation. A row holds 66 finger
places at a pitch of 2.38 um. The DAC legs come in pairs of fingers around one
drain, and each pair of vb1 stands beside the pair of vb2 of the same leg.
Rows 3 to 5 are rows 2 to 0 turned through 180 degrees about the centre of the
array, so that every leg of both outputs has its centroid there, and vb1 and
vb2 see the same gradients. The table gives where each device lies.

.. list-table::
   :header-rows: 1
   :widths: 24 16 60

   * - Device
     - Fingers
     - Placement
   * - MD1B, MD2B
     - 104 each
     - 26 pairs of each output in rows 0 to 2 and 26 in rows 3 to 5
   * - MD13, MD23
     - 32 each
     - 8 pairs in rows 0 to 2, 8 in rows 3 to 5
   * - MD12, MD22
     - 16 each
     - 4 pairs in rows 0 to 2, 4 in rows 3 to 5
   * - MD11, MD21
     - 8 each
     - rows 1 and 2, and rows 3 and 4
   * - MD10, MD20
     - 4 each
     - one pair in row 2 and one in row 3
   * - MP1, MP2
     - 17 each
     - middle of rows 2 and 3, nine fingers of each in row 2 and eight in
       row 3, interleaved by pairs (ABBABABA in row 2, BABAABBA in row 3)
   * - MSD
     - 1
     - row 2, at the end of the run left of the mirror
   * - dummies
     - 31
     - both ends of every row, one to three deep, the start of the run after
       the mirror in row 2, and three on each side of the mirror in row 3

MP1 and MP2 have odd finger counts, and a lone finger needs its drain at the
end of a diffusion. Row 2 therefore breaks its diffusion one pitch on each
side of the mirror, with one MP1 finger and one MP2 finger at the two ends of
the mirror's run. The centroids of MP1 and MP2 lie 0.14 um apart along the row
and at the same height. A dummy has its gate, source and drain on vdd, and LVS
drops it.

MN1 and MN2 share one row of 16u x 4u fingers, a dummy at each end, eight
fingers of MN2, the two fingers of MN1 and eight more of MN2. Each part has a
diffusion of its own, one pitch apart, because MN1's source is vss and MN2's is
the net source, and MN1 sits at the common centroid of the row. The dummies
have their gate, source and drain on vss.

RSIL is drawn as three series segments of 1u x 58.333u between two dummy
strips, with RPPD over its last segment, and RX as three segments of 0.5u x
36.667u between two dummies. The dummies have both heads on vss. LVS merges
the segments, so the schematic keeps one device for each. Each joint adds two
heads of the model's contact resistance, 4.5 ohm each on RSIL, so the drawn
RSIL is 18 ohm (1.5 percent) above the schematic's single device. In the
first release, before the external feeds (revision 4396d85), the supply power
of the amplifier at code 8 and tt was 24.10 mW with bias_gen extracted,
against 24.6 mW with its schematic. This release draws 23.93 mW there with
bias_gen extracted (power bench at tt, revision ecda392). The replicas MR1/MR1C and MR2/MR2C
are drawn as the gain cells draw their CS device and cascode, eight fingers of
2 um under eight cascode fingers of 2.5 um (MR1C) or 4 um (MR2C), the density
of each tier's cascode, with l = 0.13 um, and stand one above the other at the
east edge.

4. Wiring
=========

Sources and drains of the array and of the MN row drop through Via1 to Metal2
buses that run along each row over the strips, and each group of gates rises
to a Metal2 gate track above the row. The smaller devices reach a channel of
Metal2 tracks under their row, sources and drains in Metal1 and gates in
Metal3. Every track of a net that crosses to the spine meets its trunk there
through Via2, and the spine joins the blocks. The tracks of the resistors and
the replicas reach the spine from the east, past the ends of the array's
buses, so each of them lies in the gap between the drain buses and the gate
tracks of an array row.

vdd reaches each array row's bus through eight Metal3 straps 2 um wide and the
trunks at both sides. The vb1 and vb2 trunks are 0.8 um wide and the replica
feeds 1 um, for the outputs' 1.2 mA at the highest code at the 2 mA/um used
for the gain cells' buses. The bottom plates of CVC meet the Metal4 vss bus
through Via4 under them, and a TopMetal1 tab over the right-hand top plate
takes vcas to a Metal5 island and down onto the spine's vcas trunk.

5. Checks and wiring capacitance
================================

``signoff run signoff/bias_gen.toml --only drc,lvs,pex`` on revision ecda392
reports no error in the kit's KLayout deck and an LVS match, and a wiring
capacitance of 3.87 pF (``bias_gen.wiring_fF``). The table gives the ten
largest capacitances between nets of the extracted cell, from ``signoff
extract signoff/bias_gen.toml bias_gen`` on the same revision.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Nets
     - Capacitance
   * - pbias to vdd
     - 1045 fF
   * - lg3 to vdd
     - 284 fF
   * - lg3 to pbias
     - 188 fF
   * - lg2 to lg3
     - 184 fF
   * - vb1 to vdd
     - 167 fF
   * - lg2 to vdd
     - 164 fF
   * - nbias to vss
     - 149 fF
   * - lg1 to lg2
     - 131 fF
   * - vb1 to vb2
     - 116 fF
   * - nbias to pbias
     - 98 fF

Most of the capacitance from pbias to vdd lies along the 243 fingers gated by
pbias, about 4 fF a finger, between the gate heads and the n-well and between
each gate and the Metal1 of its source strip. The schematic carried estimated
wire loads (cap_cpara) on five nets until the cell was drawn. The table sets
them beside the wiring capacitance of the same nets in the same extraction, all
capacitors of each net added.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Net
     - Estimated load
     - Extracted
   * - pbias
     - 40 fF
     - 1641 fF
   * - nbias
     - 10 fF
     - 343 fF
   * - vb1
     - 20 fF
     - 468 fF
   * - vb2
     - 20 fF
     - 427 fF
   * - vcas
     - 30 fF
     - 94 fF
