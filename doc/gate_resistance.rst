===================================
TMA2X2 gate resistance of the cells
===================================

1. Drawing
==========

The CS and cascode devices of both gain cells are plain sg13_lv_nmos, drawn
with the kit's Magic generator as fingers of 2 um by 0.13 um, 50 in
gain_cell_t1 and 25 in gain_cell_t2. Every finger has a poly contact at each
end, and each contact carries one Via1. The fingers of a device are joined by
two gate buses, one above and one below, each of Metal1 (0.21 um) and Metal2
(0.29 um) in parallel. Both buses are fed at both ends from Metal2 columns. The
port is on the left-hand column, and a Metal4 bar 2.7 um wide brings it to the
right-hand one. The cascode is drawn in the same way as the CS device, so its
gate resistance is the same.

The kit's plain MOS model gives the gate no resistance, so the figures below
are computed from the drawing and added on the bench side.

2. Computed resistance
======================

The computation uses the kit's typical values from the SG13G2 Process
Specification, Rev. 1.2:

- salicided n+ gate poly, 7.0 ohm/sq (section 2.7, Rsil, which is the same
  salicided GatPoly),
- Metal1 to salicided GatPoly, 15 ohm a contact (section 2.14, RCM1NPLY),
- Via1, 9 ohm a via (section 2.14, RVIA1),
- Metal1 110 mohm/sq and Metal2 88 mohm/sq (section 2.13, RSMET1 and RSMET2).

A finger contacted at both ends, with its gate current spread evenly along it,
has 1/12 of its end-to-end poly resistance. Each end adds the poly between the
channel and the contact (0.77 sq), the contact and the via. The buses are
taken as fed from the port side alone, which gives 1/3 of each bus and is an
upper bound, because the feeds at the right-hand ends can only lower it. The
table gives each part for one device.

.. list-table::
   :header-rows: 1
   :widths: 34 36 15 15

   * - Part
     - Computation
     - gain_cell_t1
     - gain_cell_t2
   * - Channel poly of one finger
     - 7.0 ohm/sq x 2 / 0.13 / 12
     - 8.97 ohm
     - 8.97 ohm
   * - One gate end: poly, one contact, one Via1
     - 5.4 + 15 + 9 ohm
     - 29.4 ohm
     - 29.4 ohm
   * - One finger, both ends in parallel
     - 29.4 / 2 + 8.97 ohm
     - 23.7 ohm
     - 23.7 ohm
   * - All fingers in parallel
     - 23.7 ohm / 50 or 25
     - 0.47 ohm
     - 0.95 ohm
   * - Two gate buses, Metal1 and Metal2 at 0.192 ohm/um
     - 0.192 x 0.51 (n - 1) um / 3 / 2
     - 0.80 ohm
     - 0.39 ohm
   * - Metal2 from the column to the first finger
     - 1.27 um of 0.29 um Metal2, two in parallel
     - 0.19 ohm
     - 0.19 ohm
   * - Series gate resistance
     - sum of the last three rows
     - 1.46 ohm
     - 1.53 ohm

A nodal solution of the same network with both feeds, a scratch calculation
that is not kept in the repository, gives 1.10 ohm for gain_cell_t1 and
1.36 ohm for gain_cell_t2. The review bench uses the upper bound.

3. Effect on the amplifier
==========================

The review bench ``gate_resistance`` trims the amplifier without the added
resistance, then runs ``.sp`` and ``.noise`` at that code twice: with the cell
netlists as they are and with the series resistance of section 2 between the g
port and every CS gate and between the vcas port and every cascode gate of the
four cells. The table gives its figures from
``signoff sim signoff/tma.toml gate_resistance --corner tt -j 2``, trim code 6.
They come from the schematic cells, without wire loads, not from an extracted
layout.

.. list-table::
   :header-rows: 1

   * - Figure
     - Without
     - With
   * - S21 at 4 GHz
     - 12.05 dB
     - 12.04 dB
   * - Ripple, 0.5 to 8 GHz
     - 0.787 dB
     - 0.753 dB
   * - Mean noise figure, 0.5 to 8 GHz
     - 4.90 dB
     - 4.99 dB

The resistance costs 0.09 dB of noise figure and 0.01 dB of gain at 4 GHz. It
has not been run at the other corners.
