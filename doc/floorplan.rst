======================
TMA2X2 core floorplan
======================

1. Floorplan
============

The core holds the four gain cells and bias_gen. The coils of the three lines
are not drawn and lie outside the core, and the feed chokes are external
parts. The coils stand in three bands: the input
line below tier 1, the interstage line between the tiers and the output line
above tier 2. The signal enters at the right and travels left on every line,
so the input termination Rg, the interstage termination Ri with the feed_mid
pin, and the output port with the feed_out pin all sit at the left end,
beside bias_gen.

Each gain cell is placed with its vcas cmim toward the line that feeds its
gate. The drain bus then faces the line that collects the drain current, so
the short wire goes to the drain node, which has the least padding to give
up. bias_gen stands to the left of the cells with its replicas, and the
ports vb1, vb2 and vcas, on its right edge. en and trim enter on its left
edge, vdd on its top and vss on its bottom.

The figure gives the placement in um, with the origin at the lower left
corner of tier 1's row and y upward. It is not to scale.

::

    y
   615 +-----------------------------------------------------------------+
       | output line coils       rf_out <-- Lo2 -- out2 -- Lo1 -- out1  |
   415 +-----------------------------------------------------------------+
   394 |                           +-----+          +-----+              |
       |                           | t2b |          | t2a |   tier 2     |
   335 |                           +-----+          +-----+              |
   295 | +------------------+                                            |
       | | bias_gen         |  interstage coils, Cc, Ri and feed_mid     |
       | | 194.9 x 195.4    |                                            |
   100 | +------------------+                                            |
    75 |                         +-------+                +-------+      |
       |                         |  t1b  |                |  t1a  |      |
     0 |                         +-------+                +-------+      |
   -20 +-----------------------------------------------------------------+
       | Rg -- Lg/2 -- g1b -- Lg -- tap -- Lg -- g1a -- Lg/2 <-- rf_in   |
  -220 +-----------------------------------------------------------------+
       0                      300     355              560     615    x

The table gives the place and size of each block of the core.

.. list-table::
   :header-rows: 1
   :widths: 20 25 25 30

   * - Block
     - Lower left (um)
     - Size (um)
     - Drawn by
   * - bias_gen
     - 25, 100
     - 194.9 by 195.4
     - ``layout/bias_gen.tcl``
   * - t1b
     - 300, 0
     - 55.0 by 74.5
     - ``layout/gain_cell_t1.tcl``
   * - t1a
     - 560, 0
     - 55.0 by 74.5
     - ``layout/gain_cell_t1.tcl``
   * - t2b
     - 300, 335
     - 40.0 by 59.0
     - ``layout/gain_cell_t2.tcl``
   * - t2a
     - 460, 335
     - 40.0 by 59.0
     - ``layout/gain_cell_t2.tcl``

2. Wires between the cells
==========================

The leaf cells are extracted from their layouts, but the wires between them
are not drawn. Their capacitance to the substrate is estimated from the
route and length of each wire and is placed on the net as a cap_cpara in the
top level (``spice/tma2x2.spice``), which follows the capacitor corner. The
capacitance per um is the area capacitance times the width plus the fringe
capacitance of both edges, from the nominal extraction rules of the kit's
Magic technology file (section extract).

.. list-table::
   :header-rows: 1
   :widths: 25 20 20 15 20

   * - Layer
     - Area (aF/um2)
     - Fringe (aF/um)
     - Width (um)
     - Per um (aF)
   * - Metal4
     - 8.948
     - 29.083
     - 2
     - 76.1
   * - TopMetal1
     - 5.649
     - 37.383
     - 3
     - 91.7
   * - TopMetal2
     - 3.233
     - 31.175
     - 10
     - 94.7

The table gives every wire between the cells. A wire's load sits on its net
as one lumped capacitance.

.. list-table::
   :header-rows: 1
   :widths: 12 40 13 15 20

   * - Net
     - Route
     - Length (um)
     - Layer
     - Load (fF)
   * - g1a, g1b
     - gate pin of the tier-1 cell down past its cmim to the input line
       node
     - 75
     - TopMetal1
     - 6.88 each
   * - mid1, mid2
     - drain bus of the tier-1 cell up to the interstage node
     - 25
     - TopMetal1
     - 2.29 each
   * - g2a, g2b
     - Cc on the interstage band up past the tier-2 cmim to the gate pin
     - 60
     - TopMetal1
     - 5.50 each
   * - out1, out2
     - drain bus of the tier-2 cell up to the output node
     - 25
     - TopMetal1
     - 2.29 each
   * - vcas
     - 60 um from bias_gen (east edge at x = 219.9) to a spine at
       x = 280, the spine
       from tier 1 to tier 2 (330 um), branches of 20, 280, 20 and 180 um
       to t1b, t1a, t2b and t2a
     - 890
     - Metal4
     - 67.7
   * - vb1
     - bias_gen down to Rg at the left end of the input line
     - 210
     - Metal4
     - 16.0
   * - vb2
     - bias_gen to the two rhigh gate resistors beside t2b and t2a
     - 300
     - Metal4
     - 22.8
   * - vdd
     - ring around the core to the local banks and bias_gen
     - 1500
     - TopMetal2
     - 142

vss is the substrate's own net, so its wires carry no load in this estimate.

3. Returns, decoupling and feeds
================================

Every wire that carries RF current is a ``wire`` instance in the top level
with its series resistance, its inductance and its capacitance to substrate
(half at each end), each written by ``scripts/parasitics.tcl wire LENGTH WIDTH
LAYER``. The resistance comes from the kit's typical sheet values (Metal4
88, TopMetal1 18 and TopMetal2 11 mohm per square), and the inductance from the
partial self-inductance of a straight bar of rectangular section (E. B. Rosa,
"The Self and Mutual Inductances of Linear Conductors"). The cell-to-line wires
of section 2 carry their resistance and inductance as well as the load given
there.

Each termination and drain shunt returns to a cmim bank of its own, placed
beside it. A bank and the inductance of its strap from the supply ring would
ring inside the band, so each strap carries an rsil of about sqrt(L/C) in
series (the values at tt are in the table) (note "Local decoupling ringing with its strap"). Rg's bank reaches
bias_gen's vb1 over the 210 um Metal4 route of section 2, whose 9.24 ohm damps
it. The table gives each bank, its route and its area. Units are square cmim of
at most 30 um, and the area counts a pitch of the unit plus 2 um.

.. list-table::
   :header-rows: 1
   :widths: 16 18 34 16 16

   * - Bank
     - Value
     - Route
     - Units
     - Area (mm2)
   * - rg_bank
     - 7.6 pF
     - 20 um TopMetal1 from Rg, 210 um Metal4 to vb1
     - 6 of 29 um
     - 0.0058
   * - ri_bank
     - 22.8 pF
     - 20 um TopMetal1 from Ri, 100 um TopMetal2 and 2.9 ohm rsil to the ring
     - 18 of 29 um
     - 0.0173
   * - rd_bank
     - 17.7 pF
     - 20 um TopMetal1 from Rd, 600 um TopMetal2 and 10.1 ohm rsil to the ring
     - 14 of 29 um
     - 0.0135
   * - sh1_bank
     - 7.6 pF
     - 20 um TopMetal1 from Rsh at out1, 800 um TopMetal2 and 11.5 ohm rsil
     - 6 of 29 um
     - 0.0058
   * - sh2_bank
     - 5.1 pF
     - 20 um TopMetal1 from Rsh at out2, 650 um TopMetal2 and 10.3 ohm rsil
     - 4 of 29 um
     - 0.0038
   * - vb1
     - 44.6 pF
     - at bias_gen's vb1 port
     - 33 of 30 um
     - 0.0341
   * - vdd
     - 44.6 pF
     - at the vdd pin
     - 33 of 30 um
     - 0.0341
   * - vdd, damped
     - 220 pF behind 7 ohm rppd
     - at the vdd pin
     - 163 of 30 um
     - 0.168
   * - vcas
     - 44.6 pF
     - at bias_gen's vcas port, 890 um Metal4 (39 ohm, 1.26 nH) to the cells
     - 33 of 30 um
     - 0.0341
   * - C_in, C_out
     - 60.2 pF each
     - in series with the ports, bottom plate on the line side
     - 45 of 29.8 um each
     - 0.0455 each

The banks and port capacitors take about 0.41 mm2, which is more than the core
of section 1, so they are placed in the bands around it: the port
capacitors at the left end with rf_in and rf_out, the vdd banks along the
supply ring, and each local bank beside its resistor. Section 4 gives the
drawn core, whose decoupling differs from this table.

The feed pins sit at the left end. The feed node, where Ri ends the
interstage line, lies at the core's edge and is the feed_mid pin itself.
feed_out leaves the output node over 100 um of TopMetal2 10 um wide to the
core's edge. Beyond the edge each pin has 100 um of TopMetal2 to its pad. The pads, bond wires and
external chokes beyond the edge are the application's (``spice/external.spice``
in every bench).

4. Drawn core
=============

``layout/tma_core.tcl`` draws the whole core (``make layout``): it reads the
GDS of the two gain cells and bias_gen, places them, and draws the line
padding, the terminations, the rhigh gate resistors, Cc, the port
capacitors, the decoupling and the wires between them with the procedures of
``layout/core_parts.tcl``. Its netlist is ``spice/tma_core.spice``. The core is
957.4 by 992.8 um (0.95 mm2) and holds 164,348 um2 of MIM (its GDS read in
KLayout, revision 578c143; later revisions added no MIM). It is clean in the
kit's DRC deck and matches its netlist in LVS (``signoff run
signoff/tma_core.toml --release``, revision 66ddb28). The deck as installed
gives no M2.e marker for two wide Metal2 lines 0.225 um apart, so the spaces
of the MOS capacitors' sheets and gate bars were also measured against that
rule's text in a scratch KLayout check, which finds none under 0.24 um in
the core of revision 66ddb28 ("Metal2 sheets of the MOS capacitors too close
to their gate bars"). The amplifier's benches
do not use it yet: they still simulate the leaf cells with the estimates of
sections 2 and 3 (``signoff/pending``, row core_in_amplifier).

The cells keep the rows of section 1, at new places. The coil bands are left
empty, and every coil terminal is a TopMetal2 pin on a band's edge. The table
gives the origin of each cell and the extent of each band in um.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Place (um)
   * - t1b, t1a
     - origins at (300, 0) and (560, 0)
   * - t2b, t2a
     - origins at (300, 250.5) and (460, 250.5)
   * - bias_gen
     - origin at (-20, 60)
   * - input band
     - x 190 to 770, y -215 to -80
   * - interstage band
     - x 190 to 640, y 30 to 165
   * - output band
     - x 190 to 560, y 285 to 420

4.1 Pins and branches
---------------------

A line node of the top level is a junction of coil terminals outside the
core. Each branch that leaves it into the core has a pin of its own, so the
inductance of the branch's drawn wire can stand between the node and the
pin, which Magic's extraction cannot give. Three branches cross their band
from the node to a pin on the far edge: cc_b from mid2, and sh1 and sh2 from
out1 and out2, because the shunts and the tier-2 coupling sit on the other
side of the band from the drain that shares their node. The table gives each
pin, its branch and the inductance of its drawn wire (``scripts/parasitics.tcl
wire``).

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Pin
     - Branch
     - Drawn wire, inductance
   * - cin_top, input
     - C_in's top and bottom plates
     - under 10 um
   * - g1a, g1b
     - padding (g1a only) and the stub to the tier-1 gate
     - 81 um TopMetal1, 65 pH
   * - tap_in
     - padding of the input line's tap
     - 15 um TopMetal1, 8 pH
   * - rg
     - Rg (rsil and rppd) and its bank
     - 45 um TopMetal1, 31 pH
   * - mid1, mid2
     - drain stub of tier 1 (padding on mid2)
     - 12 um TopMetal1, 4 pH
   * - rd
     - Rd and its bank
     - 45 um TopMetal1, 31 pH
   * - cc_a, cc_b
     - Cc and the stub to the tier-2 gate
     - 60 um TopMetal1, 44 pH
   * - ri
     - Ri (rsil and rppd) and its bank
     - 20 um TopMetal1, 11 pH
   * - out1, out2
     - drain stub of tier 2 (padding on out1)
     - 16 um TopMetal1, 6 pH
   * - sh1, sh2
     - drain shunt and its bank
     - 5 and 15 um TopMetal1, 3 and 8 pH
   * - cout_plate, cout_top
     - C_out's bottom and top plates
     - 38 um Metal5 (30 pH), and under 10 um
   * - ri_strap, rd_strap, sh1_strap, sh2_strap
     - far end of each strap damper, to the supply ring
     - the straps of section 3, in the top level
   * - vdd, vss
     - in pieces on the outline, joined by the supply and ground rings
     -
   * - en, trim[3:0]
     - bias_gen's own pins on the west edge
     -

4.2 Decoupling, routes and ground
---------------------------------

Drawn in cap_cmim as section 3 lists them, the core held 340,718 um2 of MIM,
about twice the 174,800 um2 that the kit's deck allows a chip (MIM.gR). The
supply banks and the vcas bank are therefore thin-oxide nMOS capacitors
(sg13_lv_nmos, 8 fingers of 10 by 0.75 um a unit, 757 fF): 57 units for
44.6 pF at the vdd pin and at vcas, and 280 units for 220 pF behind the
damping rppd, in a row under the input band. The damping rppd is 27 by
0.5 um (7.41 ohm), because the 20 by 0.3 um of section 3 is under the deck's
shortest rppd. vb1, the local banks, Cc and the port capacitors stay
cap_cmim. The notes "Drawn core over the kit's MIM area" and "Supply damping
rppd under the deck's shortest length" give the runs.

The 9.24 ohm between Rg's bank and the vb1 bank, the vb1 route of section 2,
sets the input line's termination at the low end of the band, so in the
drawn core it is an rppd of 21.65 by 0.5 um, reached from Rg's bank over
Metal4 12 um wide. vcas runs down a Metal4 spine beside bias_gen to
a rail above each tier and to its bank. vb2 stays on Metal3 under both. The
cells and bias_gen share one metal vss (Metal4 under the cells, TopMetal2
round the east end of the interstage band and along the foot of tier 1),
because their tap rings join them through the substrate ("Cells starved of
current in the core's resistance extraction"). Each bank's bottom plates
leave on the outline as a vss piece of their own.

4.3 Extraction
--------------

The core is extracted with capacitance only, as the leaf cells are. With
wire resistance Magic gave it 106,531 resistors, most of them in the nMOS
decoupling, and one operating point took five minutes, so the routes'
resistance is not in the extracted core yet, except the 9.24 ohm rppd
(``signoff/pending``, row core_wire_resistance).

A scratch run put the extracted core in a top level with the coils, the
branch inductances of section 4.1 and the three wires that cross the bands
(135 um of TopMetal2 each), and ran the sparam deck of the tt run at code 10 (revision
c510f9a, extracted core, not kept in the repository). It drew 21.1 mA, as
the leaf cells do, but S21 was 12.20 dB at 0.5 GHz, 12.23 dB at 4 GHz and
13.24 dB at 8 GHz, with a ripple of 1.49 dB, against 12.27, 12.50 and
12.78 dB and 0.76 dB with the estimates. The lines must be retuned for the
drawn core before the amplifier's benches move to it. The run took 18 s
against 3.9 s.

