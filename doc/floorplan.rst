======================
TMA2X2 core floorplan
======================

1. Floorplan
============

The core holds the four gain cells and bias_gen. The coils and chokes of the
three lines are not drawn and lie outside the core, in three bands: the input
line below tier 1, the interstage line between the tiers and the output line
above tier 2. The signal enters at the right and travels left on every line,
so the input termination Rg, the interstage termination Ri with its feed
choke, and the output port all sit at the left end, beside bias_gen.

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
       | | bias_gen         |  interstage coils, Cc, Ri and feed choke   |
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
     - bus around the core to the chokes, Ri, Rd, the drain shunts and
       bias_gen
     - 1500
     - TopMetal2
     - 142

vss is the substrate's own net, so its wires carry no load in this estimate.
The resistance and inductance of the wires are not estimated. Each RF wire
is 25 to 75 um long, against line sections of 0.2 to 3 nH whose coils lie
outside the core.

Each padding cmim of the lines is smaller than its node's budget by the load
of the wire on that node, so the node capacitance that the lines were tuned
for is kept. The out1 pad falls to 1.26 um square.
