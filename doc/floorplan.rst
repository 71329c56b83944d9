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
supply ring, and each local bank beside its resistor. Their exact places are
drawn with the core.

The feed pins sit at the left end. The feed node, where Ri ends the
interstage line, lies at the core's edge and is the feed_mid pin itself.
feed_out leaves the output node over 100 um of TopMetal2 10 um wide to the
core's edge. Beyond the edge each pin has 100 um of TopMetal2 to its pad. The pads, bond wires and
external chokes beyond the edge are the application's (``spice/external.spice``
in every bench).
