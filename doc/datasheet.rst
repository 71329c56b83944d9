==================
TMA2X2 datasheet
==================

1. Description
==============

TMA2X2 is a 2x2 tapered matrix distributed amplifier for the post-amplifier of
an optical-link receiver. It gives 12 dB of flat gain from 0.5 to 8 GHz
between 50 ohm ports, on a 1.2 V supply, in IHP SG13G2 with sg13_lv MOS. It is
hard IP. The four gain cells and the bias generator are drawn, the coils, the
port capacitors and the decoupling banks lie outside the drawn core, and the
two feed chokes are external parts.

Two tiers of two cascode gain cells share a 50 ohm input line, a tapered
interstage line and a tapered output line, each a lumped ladder of TopMetal2
spiral coils and cap_cmim. The tier-1 gates are DC-coupled to the input line
and take vb1 through its termination Rg. The tier-1 drains feed the
interstage line, which takes their DC current from the supply through an
external choke on feed_mid. The tier-2 gates are AC-coupled to that line and
take vb2 through rhigh resistors. The tier-2 drains feed the output line,
which takes its DC current through a second external choke on feed_out. A
constant-gm beta multiplier with a start-up circuit and a 4-bit binary current
trim sets the cell currents. The trim code is chosen once per process corner
at 1.2 V and 27 C and then held.

The block diagram shows the signal path.

::

     rf_in -- Lp -||-- Lg -+- Lg --+-- Lg --+-- Lg/2 -- Rg -- rg_bank -- vb1    input line, 50 ohm
               60.2 pF     |                |
                          T1a              T1b                                   tier 1, DC-coupled gates
                           |                |
     rd_bank -- Rd --------+- Li1 ---+- Li2 -+- Li2/2 -+- Ri -- ri_bank -- vdd    interstage, 100 then 50 ohm
                         mid1       tap    mid2        +----------------- feed_mid (external choke)
                                     |      |
                                    Cc     Cc
                                     |      |
                                    T2a    T2b                                   tier 2, AC-coupled gates
                                     |      |
                        (open) ------+- Lo1 -+- Lo2 -+- Lo3 -+-||-- Lp -- rf_out  output line, 100 then 50 ohm
                                    Rsh     Rsh      |       60.2 pF
                                   out1    out2      +----------------- feed_out (external choke)
     bias_gen: en, trim[3:0] -> vb1, vb2 (rhigh to the tier-2 gates), vcas

The port capacitors C_in and C_out are 60.2 pF, with their bottom plates
(463 fF each) on the line side. Each plate loads a node of its own, which the
lead coils make part of the line. At the input the plate node lies between
the lead coil Lp and the first coil of the input line, and at the output
between Lo3 and the lead coil Lp. The tier-1 drains sit on separate nodes
from the tier-2a gate, because a drain and a gate together overfill one
100 ohm node. Rd damps reverse waves at the open end of the interstage line,
and the shunts Rsh damp the open-ended output line. Every termination and
shunt returns to a cmim bank of its own beside it, which a damped strap ties
to vb1 or to the supply ring. The capacitance to substrate of every coil is
part of its line nodes (section 10).

2. Pins
=======

The IP has the following pins.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Pin
     - Direction
     - Description
   * - rf_in
     - in
     - 50 ohm input, AC-coupled through 60.2 pF
   * - rf_out
     - out
     - 50 ohm output, AC-coupled through 60.2 pF
   * - en
     - in
     - CMOS level, 1 turns the amplifier on, weak pull-down inside
   * - trim[3:0]
     - in
     - CMOS level, binary code of the bias current, trim[3] the MSB, held
       static
   * - vdd
     - supply
     - 1.14 to 1.26 V
   * - vss
     - ground
     -
   * - feed_mid
     - supply
     - DC feed of the interstage line (tier-1 drain current), through an
       external 1 uH choke to the supply
   * - feed_out
     - supply
     - DC feed of the output line (tier-2 drain current), through an
       external 1 uH choke to the supply

en and trim must be driven. A floating en leaves the amplifier off. The feed
pins sit on RF nodes of the lines, and section 4 gives the parts that they
need.

3. Operating ranges
===================

The figures of sections 4 and 5 hold over the ranges below.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Quantity
     - Range
     - Note
   * - Supply, vdd
     - 1.14 to 1.26 V
     - fed through about 1 nH and 0.2 ohm
   * - Supply at the far end of the feed chokes
     - the vdd supply
     - decoupled at the chokes (section 4)
   * - Temperature
     - -40 to 85 C
     -
   * - Source and load
     - 50 ohm
     -
   * - Trim code
     - 0 to 15
     - chosen at 1.2 V and 27 C for the process corner, then held
   * - Input level
     - -25 dBm a tone or less
     - in the first release the model's two tones stayed within 0.2 dB of
       their small-signal gain (model bench, revision 6aee206)

4. Application
==============

The amplifier needs two external parts, a broadband choke of 1 uH from
feed_mid to the supply and another from feed_out to the supply. feed_mid is
the feed node of the interstage line, where Ri ends it, and feed_out is the
output node of the output line, so both pins carry signal. Nothing but the
choke, through the pad and bond wire below, may load a feed pin, and the
supply must be decoupled at the far end of each choke. rf_in and rf_out are
AC-coupled on the die and take the 50 ohm source and load directly.

Each feed pin reaches its pad over 100 um of TopMetal2, and a bond wire takes
it to the choke's land on the board. The bond wire and the land, which
includes the choke's own capacitance at that end, form a series resonance
across the pin node. The land must be at most 60 fF for each nH of bond wire,
which keeps that resonance at about 20 GHz or above. The choke's impedance
must stay high up to 20 GHz.

The table gives each part on the way from a feed pin to the supply, and what
every bench assumes of it (``spice/external.spice``).

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Part
     - Requirement
     - In the benches
   * - Route from the pin to the pad
     - 100 um of TopMetal2, 10 um wide
     - 0.11 ohm, 65 pH and 9.5 fF
   * - Pad
     - 100 fF
     - 100 fF
   * - Bond wire
     - 1 nH or less for each pin
     - 1 nH and 0.1 ohm
   * - Land at the choke end
     - 60 fF or less for each nH of bond wire
     - 60 fF
   * - Choke
     - 1 uH, broadband, impedance high up to 20 GHz
     - 1 uH with 3 ohm of DC resistance and Q = 10 at 4 GHz through a
       parallel resistor, no self-resonance
   * - Supply decoupling
     - at the far end of the choke
     - the bench's supply source itself

The table gives the DC current of each feed pin. These are estimates from the
design, the drain currents of the cells that the pin feeds.

.. list-table::
   :header-rows: 1
   :widths: 16 28 56

   * - Pin
     - Carries
     - DC current
   * - feed_mid
     - tier-1 drain current
     - about 12 mA at tt, up to about 17 mA at ss, 1.14 V, 85 C with res bcs
   * - feed_out
     - tier-2 drain current
     - about 6 mA

The choke's DC resistance lowers the DC level of its line by its current
times that resistance, about 50 mV at 17 mA with the 3 ohm of the benches.

The port capacitors and the feed chokes set the low corner of the gain and
raise the group delay toward the low end of the band. The table gives the
spread of the group delay of S21 from 0.5 to 8 GHz (the greatest less the
least) and the low -3 dB corner, the highest frequency under 0.5 GHz at which
S21 lies 3 dB under its value at 4 GHz. They come from the sparam bench on
revision c7cb0c4, extracted cells, at tt (1.2 V, 27 C), ss_cold (ss, 1.14 V,
-40 C, passives wcs) and ff_hot (ff, 1.26 V, 85 C, passives bcs).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Group delay spread, 0.5 to 8 GHz (ps)
     - 57.8
     - 63.9
     - 54.9
   * - Low -3 dB corner (MHz)
     - 21.8
     - 18.5
     - 26.8

5. Electrical characteristics
=============================

Every figure of this section, in its tables, text and curves, is from the
first release, on the revisions named below, whose circuits had lumped
on-chip feed chokes, 20 pF port capacitors, coils without capacitance and
ideal returns. The first figures of this release are those of section 4 and
of "TMA2X2 design review", sections 7 to 9.

The table gives each figure at tt (1.2 V, 27 C), with its least and greatest
value over the three sign-off corners and the 48 crossings of process (tt, ss,
ff), supply (1.14, 1.26 V), temperature (-40, 85 C) and the resistor and
capacitor corners. The trim code is chosen at each corner and held. The runs
are named in the last column:

- *sign-off* is ``signoff run signoff/tma.toml`` on revision 21d9026, at tt,
  ss_cold and ff_hot (section 4);
- *crossings* is ``make crossings`` on revision f5b48d3 ("TMA2X2 corner
  crossings"), the model bench included;
- *curves* is ``make datasheet`` on revision 4ae5932, and its two-tone curve
  on revision 6aee206.

Every figure comes from ngspice on the netlists extracted from the layouts of
the gain cells and bias_gen, with the estimated capacitance of the wires
between them, except those marked model.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 8 32

   * - Figure
     - Min
     - tt
     - Max
     - Unit
     - Run, source
   * - S21 at 4 GHz
     - 11.27
     - 12.58
     - 12.83
     - dB
     - sign-off sparam, crossings
   * - Gain of a 4 GHz tone after power-up, -30 dBm in
     - 11.23
     - 12.53
     - 12.79
     - dB
     - sign-off function, crossings
   * - S21 at 0.5 GHz
     - 11.64
     - 12.20
     - 12.20
     - dB
     - sign-off sparam, three corners only
   * - S21 at 8 GHz
     - 11.33
     - 12.44
     - 12.67
     - dB
     - sign-off sparam, three corners only
   * - Ripple of S21, 0.5 to 8 GHz
     - 0.47
     - 0.47
     - 1.26
     - dB
     - sign-off sparam, crossings
   * - Highest S11, 0.5 to 8 GHz
     - -14.09
     - -13.22
     - -11.91
     - dB
     - sign-off sparam, crossings
   * - Highest S22, 0.5 to 8 GHz
     - -13.59
     - -12.42
     - -10.40
     - dB
     - sign-off sparam, crossings
   * - Lowest Rollett K, 0.1 to 20 GHz
     - 65.5
     - 76.9
     - 97.2
     -
     - sign-off sparam, crossings
   * - Highest abs(Delta), 0.1 to 20 GHz
     - 0.526
     - 0.577
     - 0.632
     -
     - sign-off sparam, crossings
   * - Mean noise figure, 0.5 to 8 GHz
     - 3.88
     - 4.76
     - 5.86
     - dB
     - sign-off noise, crossings
   * - Group delay of S21 at 0.5 GHz
     - 264
     - 267
     - 269
     - ps
     - curves, three corners only
   * - Group delay of S21 at 4 GHz
     - 66
     - 69
     - 70
     - ps
     - curves, three corners only
   * - Least Vds - Vdsat in the cells
     - 6.2
     - 117.6
     - 209.2
     - mV
     - sign-off function, crossings
   * - Interstage DC, mid2
     - 0.936
     - 1.045
     - 1.131
     - V
     - sign-off function, crossings
   * - Supply power at code 8
     -
     - 24.1
     -
     - mW
     - sign-off power, tt only

The ten mismatch samples at tt, with the tt code held, gave S21 of
12.42 to 12.60 dB at 4 GHz (sign-off). In the first release the project's own
configuration ``signoff/tma_range.toml`` held 22 corners of the range and ten
mismatch samples at its weakest crossing (ss, 1.14 V, 85 C, passives bcs),
where S21 was 11.29 to 11.37 dB, and ended SIGNOFF PASS.

The figures show S21, S11 and S22 from 0.1 to 20 GHz and the group delay of
S21 at the three sign-off corners. The group delay was 267 ps at 0.5 GHz,
69 ps at 4 GHz and 78 ps at 8 GHz at tt (curves).

.. figure:: datasheet_sparam.png

   S-parameters after trim at tt, ss_cold and ff_hot (curves, revision
   4ae5932, first release, extracted cells)

.. figure:: datasheet_group_delay.png

   Group delay of S21 at tt, ss_cold and ff_hot (curves, revision 4ae5932,
   first release, extracted cells)

The noise figure fell from 5.3 dB at 0.5 GHz to 3.9 dB at 8 GHz at tt
(curves).

.. figure:: datasheet_nf.png

   Noise figure at tt, ss_cold and ff_hot (curves, revision 4ae5932, first
   release, extracted cells)

With the code held, S21 at 4 GHz moved with temperature and supply as the
figures show (curves, tt, code 9).

.. figure:: datasheet_temperature.png

   S21 at 4 GHz against temperature at tt, code held (curves, revision
   4ae5932, first release, extracted cells)

.. figure:: datasheet_supply.png

   S21 at 4 GHz against supply at tt, code held (curves, revision 4ae5932,
   first release, extracted cells)

6. Trim
=======

The procedure below is that of this release, and every figure of the section
is from the first release (codes bench of ``make datasheet`` on revision
4ae5932 and ``make crossings`` on revision f5b48d3, extracted cells).

The trim procedure (``scripts/trim.tcl``) runs S21 at 4 GHz for all 16 codes
at the corner's process and passive corner, 1.2 V and 27 C, and picks the code
nearest 12.5 dB, the lower code on a tie. The code is then applied through the
trim pins and held over supply and temperature. Each code step added 0.17 to
0.37 dB, and the range from code 0 to 15 was 4.09 dB at tt, 4.11 dB at ss and
3.64 dB at ff.

The table gives S21 at 4 GHz at every code (curves, codes bench, each at 1.2 V
and 27 C).

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Code
     - tt (dB)
     - ss, passives wcs (dB)
     - ff, passives bcs (dB)
   * - 0
     - 9.82
     - 8.96
     - 10.82
   * - 1
     - 10.19
     - 9.32
     - 11.16
   * - 2
     - 10.54
     - 9.68
     - 11.49
   * - 3
     - 10.87
     - 10.01
     - 11.79
   * - 4
     - 11.19
     - 10.33
     - 12.08
   * - 5
     - 11.49
     - 10.64
     - 12.36
   * - 6
     - 11.79
     - 10.93
     - 12.62
   * - 7
     - 12.06
     - 11.21
     - 12.87
   * - 8
     - 12.33
     - 11.48
     - 13.11
   * - 9
     - 12.58
     - 11.74
     - 13.33
   * - 10
     - 12.83
     - 11.98
     - 13.55
   * - 11
     - 13.06
     - 12.22
     - 13.75
   * - 12
     - 13.29
     - 12.45
     - 13.94
   * - 13
     - 13.50
     - 12.66
     - 14.13
   * - 14
     - 13.71
     - 12.87
     - 14.30
   * - 15
     - 13.91
     - 13.07
     - 14.47

The code chosen was 9 at tt, 12 at ss with wcs passives and 6 at ff with bcs
passives. Over the 48 crossings it ran from 6 to 12.

.. figure:: datasheet_codes.png

   S21 at 4 GHz against trim code at each process corner (curves, revision
   4ae5932, first release, extracted cells)

7. Start-up and enable
======================

The bench below is that of this release, and every figure of the section is
from the first release (sign-off on revision 21d9026 and crossings on revision
f5b48d3, extracted cells).

bias_gen starts from its own start-up circuit when the supply comes up with en
high, and again when en rises. With en low the multiplier is held off and the
cells draw no current. The startup bench ramps the supply in 1 us with en high
and code 8, pulls en low from 8 to 10 us and lets the driver release it at
17 us. The settling time runs from the end of the ramp, or from the enable
edge, to the bias current within 2 percent of its final value.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 8 16

   * - Figure
     - Min
     - tt
     - Max
     - Unit
     - Run
   * - Bias settled after the supply ramp
     - 0.00
     - 0.53
     - 3.41
     - us
     - sign-off, crossings
   * - Bias settled after enable
     - 1.12
     - 1.79
     - 3.57
     - us
     - sign-off, crossings
   * - Supply current with en low
     - 0.36
     - 0.36
     - 4.07
     - uA
     - sign-off, three corners only
   * - Supply current with en floating
     - 0.088
     - 0.21
     - 4.01
     - uA
     - sign-off, three corners only

The start-up rows were met at all 48 crossings. The slowest runs, at 1.26 V
and -40 C with bcs passives, took about 23 minutes of analysis time, so the
startup bench is allowed 60 minutes.

8. Supply power
===============

Every figure of this section is from the first release (revision 21d9026,
extracted cells). The amplifier drew 24.1 mW at tt, 1.2 V, 27 C and code 8,
bias_gen included (sign-off, power bench, the mean over 3.5 to 4 us of a
transient). The limit of the specification is 40 mW. bias_gen alone drew
2.14 mA at code 8 at tt, 1.67 mA at ss_cold and 2.88 mA at ff_hot
(``signoff run signoff/bias_gen.toml``). In this release both feed chokes
hang on the power bench's supply source, so its figure counts the currents of
feed_mid and feed_out with that of vdd.

9. Layout
=========

The drawn core holds the four gain cells and bias_gen. Each drawn cell is
clean in DRC and matches its schematic in LVS (``signoff/gain_cell_t1.toml``,
``signoff/gain_cell_t2.toml``, ``signoff/bias_gen.toml``). The parts below are
not drawn yet, and every bench carries them as estimates.

- The eleven coils of the lines are TopMetal2 spirals of 81 to 104 um,
  placed outside the core in the band of their line (section 10).
- The port capacitors C_in and C_out are each 45 cmim units of 29.8 um
  (60.2 pF), with the bottom plate of 463 fF on the line side.
- Each termination and drain shunt has a local decoupling bank beside it,
  tied to vb1 or to the supply ring by a damped strap, and vb1, vdd and vcas
  have banks of their own. The banks, their routes and their area are given
  in "TMA2X2 core floorplan", section 3.
- The wires between the cells and to the banks carry their estimated
  resistance, inductance and capacitance to substrate, and the vb2 wire and
  the supply ring their capacitance alone ("TMA2X2 core floorplan", sections
  2 and 3).

The feed chokes are not on the die (section 4).

The table gives the size of each drawn cell.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Cell
     - Size
     - Described in
   * - gain_cell_t1
     - 55.0 by 74.5 um
     - "TMA2X2 drawn gain cells"
   * - gain_cell_t2
     - 40.0 by 59.0 um
     - "TMA2X2 drawn gain cells"
   * - bias_gen
     - 194.9 by 195.4 um
     - "TMA2X2 drawn bias generator"

.. figure:: layout_gain_cell_t1.png
   :width: 40%

   gain_cell_t1

.. figure:: layout_gain_cell_t2.png
   :width: 30%

   gain_cell_t2

.. figure:: layout_bias_gen.png
   :width: 70%

   bias_gen

10. Coils
=========

Every coil is a square TopMetal2 spiral with 2 um between turns.
Its inductance follows the modified Wheeler formula of S. S. Mohan, M. del
Mar Hershenson, S. P. Boyd and T. H. Lee, "Simple Accurate Expressions for
Planar Spiral Inductances", IEEE Journal of Solid-State Circuits, 1999,
section II. Of the windings of 1.5 to 30 turns, in half turns, that reach the
value within 500 um and keep an opening of at least a fifth of the outer
size, the one with the least track is taken. The track starts at 3 um and is
widened in 0.5 um steps until the Q of its DC resistance at 4 GHz reaches 15.
That leaves room for skin effect to raise the resistance by half before the Q
falls to the 10 that the benches assume. The capacitance to substrate counts
the area of the track and the fringe of one edge, because the facing edges of
neighbouring turns shield each other, with the typical values of the kit's
Magic extraction rules. The self-resonance is that of the inductance with half
of that capacitance.

The table gives every coil of the amplifier, from ``tclsh
scripts/parasitics.tcl coil L -quality 15`` on the values of this release. These figures are
estimates, because the coils are not drawn.

.. list-table::
   :header-rows: 1
   :widths: 14 18 8 7 9 8 9 9 10

   * - Coil
     - Place
     - L (pH)
     - Turns
     - Outer (um)
     - Track (um)
     - Length (um)
     - C (fF)
     - Self-resonance (GHz)
   * - Lp, xlin
     - input lead, rf_in to C_in
     - 577
     - 2.5
     - 81.1
     - 7.0
     - 606
     - 32.6
     - 51.9
   * - xin.xl1
     - input line, C_in plate to g1a
     - 1139
     - 3.5
     - 88.6
     - 5.5
     - 901
     - 44.1
     - 31.8
   * - xin.xl3
     - input line, tap to g1b
     - 540
     - 2.5
     - 80.9
     - 7.5
     - 591
     - 32.8
     - 53.5
   * - xin.xl4
     - input line, g1b to Rg
     - 646
     - 2.5
     - 85.9
     - 7.0
     - 654
     - 35.2
     - 47.2
   * - Li1, xmid.xl1
     - interstage, mid1 to tap
     - 4011
     - 6
     - 104.2
     - 3.0
     - 1828
     - 74.7
     - 13.0
   * - Li2, xmid.xl2
     - interstage, tap to mid2
     - 2835
     - 5
     - 100.2
     - 3.5
     - 1495
     - 63.5
     - 16.8
   * - Li2/2, xmid.xl3
     - interstage, mid2 to Ri and feed_mid
     - 826
     - 3
     - 83.8
     - 6.0
     - 741
     - 37.5
     - 40.4
   * - Lo1, xout.xl1
     - output line, out1 to out2
     - 1879
     - 4
     - 99.1
     - 4.5
     - 1201
     - 54.9
     - 22.2
   * - Lo2, xout.xl2
     - output line, out2 to the output node and feed_out
     - 437
     - 2
     - 83.3
     - 8.0
     - 522
     - 29.8
     - 62.4
   * - Lo3, xlo3
     - output node to C_out plate
     - 983
     - 3
     - 88.5
     - 5.5
     - 815
     - 39.9
     - 35.9
   * - Lp, xlout
     - output lead, C_out to rf_out
     - 772
     - 3
     - 83.9
     - 6.5
     - 725
     - 37.8
     - 41.7

Between g1a and the tap the input line has no coil but a TopMetal2 strap
82 um long and 10 um wide (xin.xl2), of 50 pH, 0.09 ohm and 7.8 fF from
``scripts/parasitics.tcl wire``. The benches model each coil as its
inductance with a series resistor for Q = 10 at 4 GHz, and half of its
capacitance at each end.

11. Behavioural model
=====================

The form and use of the model below are those of this release, and every
figure of the section is from the first release, on the revisions named with
each table and curve.

The model is the amplifier's own top level, lines, coil and wire models and
kit passives, with each gain cell and bias_gen replaced by a Verilog-A module
(``model/``), compiled by OpenVAF (``make model``, into ``build/model/``).
Each gain cell is a transconductor with a cubic drain current about its bias,
a lag of one pole and one first-order all-pass, a gate capacitance with its
series resistance, a gate to drain capacitance, and an output conductance and
capacitance with its series resistance. bias_gen is three outputs at their
bias voltages through their output resistances, and a supply current, all
switched by en. The model holds the trim code that its parameters were taken
at and does not read the trim pins.

The model bench (``benches/model.tcl``) takes the parameters at the corner and
code from block runs of the extracted cells at the amplifier's own bias, as
"TMA2X2 benches", section 2 describes, and writes them into its run folder as
``model_cells.spice``. ``make cards`` copies the sets of the three sign-off
corners into ``model/cells_tt.spice``, ``model/cells_ss_cold.spice`` and
``model/cells_ff_hot.spice``. The sets in ``model/`` are still those of the
first release.

The table gives the parameters of the two gain cells at tt and code 9
(``model/cells_tt.spice``, from ``make cards`` on revision 7cfc329, first
release, fitted to the extracted cells). They equal those of the first
release's sign-off run. At the same point bias_gen held vb1 at 0.742 V, vb2
at 0.741 V and vcas at 1.132 V through 156, 163 and 1274 ohm, and drew
2.19 mA.

.. list-table::
   :header-rows: 1
   :widths: 16 36 16 16 16

   * - Parameter
     - Meaning
     - gain_cell_t1
     - gain_cell_t2
     - Unit
   * - ``vgs0``
     - Gate bias
     - 0.742
     - 0.741
     - V
   * - ``vds0``
     - Drain bias
     - 1.017
     - 1.134
     - V
   * - ``id0``
     - Drain current
     - 6.10
     - 3.15
     - mA
   * - ``gm1``
     - gm
     - 38.0
     - 19.9
     - mS
   * - ``gm2``
     - Second-order coefficient
     - 54.9
     - 31.9
     - mA/V^2
   * - ``gm3``
     - Third-order coefficient
     - -99.8
     - -31.2
     - mA/V^3
   * - ``tau_pole``
     - Pole of the lag
     - 3.34
     - 3.77
     - ps
   * - ``tau_pass``
     - All-pass of the lag
     - 2.11
     - 2.03
     - ps
   * - ``cin``
     - Gate capacitance
     - 184.3
     - 89.4
     - fF
   * - ``rin``
     - Its series resistance
     - 6.67
     - 12.80
     - ohm
   * - ``cgd``
     - Gate to drain capacitance
     - 2.59
     - 1.26
     - fF
   * - ``gds``
     - Output conductance
     - 0.159
     - 0.070
     - mS
   * - ``cout``
     - Output capacitance
     - 96.6
     - 74.0
     - fF
   * - ``rout``
     - Its series resistance
     - 1.75
     - 2.03
     - ohm

The table gives the model's figures from the first release (sign-off model
bench on revision 21d9026 and crossings on revision f5b48d3, model).

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 8 32

   * - Figure
     - Min
     - tt
     - Max
     - Unit
     - Run, source
   * - abs(model S21 - transistor S21) at 4 GHz
     - 0.0001
     - 0.0068
     - 0.016
     - dB
     - sign-off model, crossings
   * - Model S21 at 4 GHz
     - 11.28
     - 12.59
     - 12.83
     - dB
     - sign-off model, crossings
   * - Model ripple, 0.5 to 8 GHz
     - 0.49
     - 0.49
     - 1.27
     - dB
     - sign-off model, crossings
   * - Model highest S11, 0.5 to 8 GHz
     - -14.05
     - -13.19
     - -11.89
     - dB
     - sign-off model, crossings
   * - Model highest S22, 0.5 to 8 GHz
     - -13.54
     - -12.37
     - -10.37
     - dB
     - sign-off model, crossings
   * - IIP3 at 4 GHz, model
     - -4.57
     - -3.66
     - -2.55
     - dBm
     - sign-off model, crossings
   * - OIP3 at 4 GHz, model
     - 7.11
     - 8.75
     - 9.75
     - dBm
     - sign-off model, crossings
   * - Fall of the products over the 3 dB step
     - 2.979
     - 2.991
     - 2.998
     - dB/dB
     - sign-off model, crossings

The model's S21 matched the transistors' at 4 GHz within 0.016 dB at every
sign-off corner and crossing, against the limit of 0.5 dB. Its ripple, S11 and
S22 followed the transistors' within 0.06 dB at the sign-off corners. IIP3 is
a stretch row of the specification (-12 dBm or better) and gates nothing. The
two-tone runs drive tones of equal level at 4.00 and 4.02 GHz from a 50 ohm
source into 50 ohm and read the products at 3.98 and 4.04 GHz. The intercept
is taken at -25 dBm a tone, and the runs at 1 dB and 3 dB below it must show
the products falling 3 dB/dB.

The same two-tone runs on the transistors at tt (review bench twotone,
``signoff sim signoff/tma.toml twotone --corner tt`` on revision 21d9026,
extracted cells, reltol 1e-5) gave IIP3 of -4.07 dBm and OIP3 of 8.31 dBm,
with the products falling 2.94 and 2.95 dB/dB over the two steps. The model's
IIP3 was 0.41 dB higher at the same point. Each transistor run takes about
20 minutes, so the bench is left out of CI.

.. figure:: datasheet_twotone.png

   Two-tone output of the model at tt and the IIP3 construction (model
   bench, revision 6aee206, first release, model)

To use the model in a system simulation, load both compiled modules into
ngspice (``osdi build/model/tma_gain_cell.osdi`` and ``osdi
build/model/tma_bias.osdi`` in ``.spiceinit``, or ``pre_osdi`` in the deck),
include the kit's model libraries at the corner, one set of model cells,
``spice/tma2x2.spice`` and ``spice/external.spice``, instantiate ``tma2x2``
with the pins of section 2, and hang an ``external_choke`` on each feed pin as
section 4 gives. The cubic drain current is fitted over 60 mV either side of
the gate bias, and outside that window it is an extrapolation. The intercept
comes from runs at -25 dBm a tone and below, and the model's compression at
higher levels was not compared with the transistors. The model has no noise
and no start-up.

12. Not verified
================

The following is not verified in this release.

- The coils are not drawn, and their inductance, capacitance to substrate
  and Q are estimates (section 10). Every bench holds them at Q = 10 at
  4 GHz.
- The port capacitors, the decoupling banks and the wires between the cells
  are not drawn, and the resistance, inductance and capacitance of the wires
  and straps are estimates ("TMA2X2 core floorplan", sections 2 and 3).
- The external chokes' own self-resonance is not modelled, and no land above
  60 fF, nor any bond wire other than 1 nH, is simulated.
- The coupling between the bond wires of rf_out and feed_out is not
  simulated.
- The benches meet rf_in and rf_out with 50 ohm at the core's pins, without
  pads or bond wires.
- The extraction of the cells is capacitance only, with no resistance of the
  wiring inside the cells, and the gate resistance is computed ("TMA2X2 gate
  resistance of the cells") and simulated in a review bench only.
- Mismatch is run only at tt and at the weakest crossing.
- The model's IIP3 is compared with the transistors' at tt only, and the
  model's large-signal behaviour beyond -25 dBm a tone is not compared.
- Electrostatic discharge is not simulated at any pin, the feed pins
  included, and latch-up beyond the kit's DRC rules and ageing are not
  verified.
