===================================
TMA2X2 gate resistance of the cells
===================================

1. Drawing
==========

The CS and cascode devices of both gain cells are plain sg13_lv_nmos, drawn
with the kit's Magic generator as fingers of 0.13 um length. The CS fingers
are 2 um wide in both cells. The cascode fingers are 2.5 um wide in
gain_cell_t1 and 4 um wide in gain_cell_t2, with the same finger count as the
CS (50 and 25). Every finger has a poly contact at each end, and each contact
carries one Via1. The fingers of a device are joined by two gate buses, one
above and one below, each of Metal1 (0.21 um) and Metal2 (0.29 um) in
parallel. Metal2 columns 0.6 um wide join the two buses at both ends of the
device. The port is on the left-hand column. The right-hand column is reached
through the buses only, because a bar from the port to it over the CS added
about 3 fF to g.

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
taken as fed from the port side alone, which gives 1/3 of each bus. The
right-hand column, which joins the far ends of the two buses, is left out, so
the figures are upper bounds. The port is taken at the middle of its column,
which is then two branches in parallel, each half the distance between the
bus centres (w + 0.44 um for fingers of width w). The first table gives each
part for the CS devices.

.. list-table::
   :header-rows: 1
   :widths: 34 36 15 15

   * - Part of the CS device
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
   * - Metal2 column, from its middle to the buses
     - 0.147 ohm/um x 1.22 um / 2
     - 0.09 ohm
     - 0.09 ohm
   * - Series gate resistance
     - sum of the last four rows
     - 1.55 ohm
     - 1.62 ohm

The second table gives the cascode devices, whose wider fingers add channel
poly and lengthen the column.

.. list-table::
   :header-rows: 1
   :widths: 34 36 15 15

   * - Part of the cascode device
     - Computation
     - gain_cell_t1
     - gain_cell_t2
   * - Finger width
     -
     - 2.5 um
     - 4 um
   * - Channel poly of one finger
     - 7.0 ohm/sq x w / 0.13 / 12
     - 11.2 ohm
     - 17.9 ohm
   * - One finger, both ends in parallel
     - 29.4 / 2 ohm + channel poly
     - 25.9 ohm
     - 32.6 ohm
   * - All fingers in parallel
     - one finger / 50 or 25
     - 0.52 ohm
     - 1.31 ohm
   * - Two gate buses, Metal1 and Metal2 at 0.192 ohm/um
     - 0.192 x 0.51 (n - 1) um / 3 / 2
     - 0.80 ohm
     - 0.39 ohm
   * - Metal2 from the column to the first finger
     - 1.27 um of 0.29 um Metal2, two in parallel
     - 0.19 ohm
     - 0.19 ohm
   * - Metal2 column, from its middle to the buses
     - 0.147 ohm/um x (w + 0.44) um / 2 / 2
     - 0.11 ohm
     - 0.16 ohm
   * - Series gate resistance
     - sum of the last four rows
     - 1.62 ohm
     - 2.05 ohm

3. Effect on the amplifier
==========================

The review bench ``gate_resistance`` trims the amplifier without the added
resistance, then runs ``.sp`` and ``.noise`` at that code twice: with the cell
netlists as they are and with a series resistance between the g port and every
CS gate and between the vcas port and every cascode gate of the four cells. It
holds one value a cell, the higher of the cell's two devices in section 2:
1.62 ohm for gain_cell_t1 and 2.05 ohm for gain_cell_t2. It then runs the
function bench on both netlists, each trimmed again, for the tone gain and the
least Vds - Vdsat of the cells. The table gives its figures on revision
49cda8b, whose circuits are those of 1c83adc, from ``signoff sim
signoff/tma.toml gate_resistance --corner tt`` and from ``signoff sim
build/crossings/crossings.toml gate_resistance --corner ss_114_85_rb_cw`` at
the crossing with the lowest gain, with all three leaf cells extracted from
their layouts.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, without
     - tt, with
     - ss_114_85_rb_cw, without
     - ss_114_85_rb_cw, with
   * - S21 at 4 GHz
     - 12.50 dB
     - 12.48 dB
     - 11.08 dB
     - 11.06 dB
   * - Ripple, 0.5 to 8 GHz
     - 0.757 dB
     - 0.727 dB
     - 1.078 dB
     - 0.993 dB
   * - Mean noise figure, 0.5 to 8 GHz
     - 4.97 dB
     - 5.08 dB
     - 6.08 dB
     - 6.20 dB
   * - Tone gain at 4 GHz
     - 12.44 dB
     - 12.42 dB
     - 11.01 dB
     - 10.99 dB
   * - Least Vds - Vdsat in the cells
     - 116.3 mV
     - 116.3 mV
     - 12.7 mV
     - 12.6 mV
   * - Code
     - 10
     - 10
     - 9
     - 9

The resistance costs about 0.11 dB of noise figure and 0.02 dB of gain at
4 GHz at both points, and it damps the ripple a little. It has not been run at
the other corners. The benches that the rows read leave it out, and with it
the tone gain at ss_114_85_rb_cw falls to 10.99 dB, under the floor of 11 dB,
so ``signoff/pending`` lists that miss.
