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
port coils make part of the line. At the input the plate node lies between
the port coil Lp and the first coil of the input line, and at the output
between Lo3 and the port coil Lp. The tier-1 drains sit on separate nodes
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
     - the model's two tones stay within 0.3 dB of its small-signal gain
       (model bench at tt, revision 1c83adc)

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
it to the choke's land on the board. feed_mid is the interstage line's feed
node and feed_out the output line's own node, so the pad, the bond wire and
the land are part of the lines, which are tuned with them. The bond wire must
be 1 nH and the land, which includes the choke's own capacitance at that end,
60 fF. The two form a series resonance across the pin node at about 20 GHz. A
shorter bond wire or a smaller land lifts the gain at 4 GHz and at the top of
the band. A 0.5 nH bond wire with no land or with a land of 30 fF, or a 1 nH
bond wire with a land of 30 fF or less, fails the ripple limit at ff, 1.26 V,
27 C with bcs passives, and with no land the gain at 4 GHz also rises over
13 dB there. A larger land lowers the series resonance toward the band. The
choke's impedance must stay high up to 20 GHz.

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
     - 1 nH for each pin
     - 1 nH and 0.1 ohm
   * - Land at the choke end
     - 60 fF, the choke's own capacitance at that end included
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
     - 12.6 mA at tt, up to 16.6 mA at ss, 1.26 V, 85 C, res bcs, cap wcs
   * - feed_out
     - tier-2 drain current
     - 6.3 mA at tt, up to 8.3 mA at the same crossing

The currents are the drain currents of the CS devices of each tier at the
operating point of the margins bench, at tt and at the 48 crossings at -40 and
85 C (``signoff sim`` of the margins bench on revision ecda392, whose circuits
are those of 1c83adc, extracted cells). Ri, beside the choke at feed_mid,
takes a few percent of the tier-1 current. The choke's DC resistance lowers
the DC level of its line by its current times that resistance, about 50 mV at
16.6 mA with the 3 ohm of the benches.

The port capacitors and the feed chokes set the low corner of the gain and
raise the group delay toward the low end of the band. The table gives the
spread of the group delay of S21 from 0.5 to 8 GHz (the greatest less the
least) and the low -3 dB corner, the highest frequency under 0.5 GHz at which
S21 lies 3 dB under its value at 4 GHz. They come from the sparam bench at
tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -40 C, passives wcs) and ff_hot (ff,
1.26 V, 85 C, passives bcs), ``signoff sim signoff/tma.toml sparam`` on
revision ecda392, whose circuits are those of 1c83adc, extracted cells.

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

Over the 120 crossings of section 5 the spread ran from 44.0 to 73.7 ps and
the low corner from 17.5 to 27.7 MHz (``make crossings``, revision 001bdc7,
whose circuits are those of 1c83adc).

Data through the amplifier
--------------------------

The eye review bench (``make review``) drives a 10 Gb/s PRBS7 pattern into
rf_in from 50 ohm, 50 mV open circuit on each side of the idle level, with
straight edges of 30 ps from 0 to 100 percent (18 ps from 20 to 80 percent),
and loads rf_out with 50 ohm. The transient starts from the operating point
with the source idle at the pattern's middle, and the second of three
pattern periods is judged against the bits that were sent: the opening is
the least sampled one less the greatest sampled zero at the best whole-bit
delay and sampling phase, as a fraction of the level (the mean of the ones
less the mean of the zeros there), and the crossing spread is the
peak-to-peak spread of the times at which rf_out crosses the middle of the
two means, folded onto one bit.

At tt (code 10) the eye at rf_out opens 0.78 of a level of 212 mV, with a
crossing spread of 14.9 ps, 0.15 of a bit (``signoff sim signoff/tma.toml eye
--corner tt``, ``make datasheet`` on revision dc1bbc8, extracted cells). The
source's own eye at rf_in, after the 50 ohm and the input's reflection,
opens 0.86 with 8.2 ps. The eye was not run at any other corner.

.. image:: datasheet_eye.png
   :alt: eye of a 10 Gb/s PRBS7 at rf_out at tt

The low corner of about 20 MHz droops a run of equal bits toward the middle
level. As a single pole at 21.8 MHz (a time constant of 7.3 ns), a run of n
bits at 10 Gb/s loses about 1.4 percent of its level a bit: about 9 percent
over PRBS7's seven ones, which the eye above includes. This is an estimate
from the low corner, not a run. A data link through the amplifier therefore
needs a DC-balanced line code with a bounded run length, such as 8b/10b
(runs of five bits at most), and a receiver that tolerates the remaining
droop; a pattern with runs of many tens of bits closes the eye.

A 4 GHz tone of -30 dBm available from 50 ohm gives a second harmonic at
8 GHz 28.5 dB under the fundamental at rf_out, and the output carries
-17.6 dBm of fundamental (function bench at tt, code 10, on revision ecda392,
extracted cells, 80 cycles of the tone after start-up).

5. Electrical characteristics
=============================

Every figure of this section is from the circuits of revision 1c83adc, the
design of this release with its buildable feeds, on the runs named below. Each comes from ngspice on the netlists
extracted from the layouts of the gain cells and bias_gen, with the estimated
loads of the wires between them (section 9), except those marked model. The
crossings combine process (tt, ss, ff), supply (1.14, 1.26 V), temperature and
the resistor and capacitor corners. The sparam bench runs at 120 crossings,
with -40, 0, 27, 55 and 85 C, and the function, noise, startup, model and
power benches at the 48 of them at -40 and 85 C. ss_cold and ff_hot are among the
crossings. The trim code is chosen at each corner and held.

The table gives each figure at tt (1.2 V, 27 C), with its least and greatest
value over the three sign-off corners and the crossings. The runs are named
in the last column:

- *corners* is the sparam bench at tt, ss_cold and ff_hot, revision ecda392
  (``signoff sim signoff/tma.toml sparam --corner tt,ss_cold,ff_hot``), with
  ten mismatch samples at each corner;
- *tt* is the function, noise, power, startup or margins bench at tt,
  revision ecda392, or the model bench at tt, revision 1c83adc (``signoff sim
  signoff/tma.toml <bench> --corner tt --samples 0``);
- *crossings* is ``make crossings``, revision 001bdc7 ("TMA2X2 corner
  crossings"), every bench included, the power bench on revision 1c857f1;
- *margins over the crossings* is ``signoff sim
  build/crossings/crossings.toml margins`` at the 48 crossings at -40 and
  85 C, revision ecda392;
- *curves* is ``make datasheet``, revision dc1bbc8, but for the model's
  two-tone curve, which is from the model bench and ``scripts/datasheet.tcl
  twotone`` on revision 1fbcaa2.

Every revision named here holds the circuits of 1c83adc.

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
     - 11.08
     - 12.50
     - 12.87
     - dB
     - corners sparam, crossings
   * - Gain of a 4 GHz tone after power-up, -30 dBm in
     - 11.01
     - 12.44
     - 12.64
     - dB
     - tt function, crossings
   * - S21 at 0.5 GHz
     - 10.39
     - 12.27
     - 13.24
     - dB
     - corners sparam, crossings
   * - S21 at 8 GHz
     - 11.50
     - 12.78
     - 13.28
     - dB
     - corners sparam, crossings
   * - Least S21, 0.5 to 8 GHz
     - 10.35
     - 12.02
     - 12.28
     - dB
     - corners sparam, crossings
   * - Greatest S21, 0.5 to 8 GHz
     - 11.65
     - 12.78
     - 13.28
     - dB
     - corners sparam, crossings
   * - Ripple of S21, 0.5 to 8 GHz
     - 0.76
     - 0.76
     - 1.48
     - dB
     - corners sparam, crossings
   * - Highest S11, 0.5 to 8 GHz
     - -16.12
     - -14.13
     - -11.05
     - dB
     - corners sparam, crossings
   * - Highest S22, 0.5 to 8 GHz
     - -17.12
     - -14.12
     - -10.61
     - dB
     - corners sparam, crossings
   * - Lowest Rollett K, 0.1 to 20 GHz
     - 76.2
     - 93.3
     - 139.5
     -
     - corners sparam, crossings
   * - Highest abs(Delta), 0.1 to 20 GHz
     - 0.9225
     - 0.9305
     - 0.9362
     -
     - corners sparam, crossings
   * - Mean noise figure, 0.5 to 8 GHz
     - 4.08
     - 4.97
     - 6.08
     - dB
     - tt noise, crossings (48)
   * - Group delay of S21 at 0.5 GHz
     - 149
     - 156
     - 163
     - ps
     - curves, three corners only
   * - Group delay of S21 at 4 GHz
     - 143
     - 147
     - 149
     - ps
     - curves, three corners only
   * - Least Vds - Vdsat in the cells
     - 12.7
     - 116.3
     - 202.2
     - mV
     - tt function, crossings
   * - Least Vds - Vdsat in bias_gen, operating point
     - 11.0
     - 81.1
     -
     - mV
     - tt margins, margins over the crossings (48)
   * - Interstage DC, mid2
     - 1.059
     - 1.137
     - 1.208
     - V
     - tt function, crossings
   * - Supply power at code 8
     -
     - 23.93
     -
     - mW
     - tt power, tt only

S21 at 4 GHz was least, 11.08 dB, at ss, 1.14 V, 85 C with res bcs and cap
wcs, and greatest, 12.87 dB, at ss, 1.26 V, 0 C with the same passive
corners (crossings). The ten mismatch samples at each corner, with the
corner's code held, gave S21 at 4 GHz of 12.29 to 12.53 dB at tt, 11.60 to
11.84 dB at ss_cold and 12.03 to 12.24 dB at ff_hot, and a ripple of
1.465 dB at most, at ff_hot (``signoff sim signoff/tma.toml sparam --corner
tt,ss_cold,ff_hot`` on revision ecda392, whose circuits are those of 1c83adc,
extracted cells). The ten samples at ss, 1.14 V, 85 C with res bcs and cap
wcs, the crossing of least gain, gave 11.01 to 11.11 dB and a ripple of 0.99
to 1.10 dB (``signoff sim signoff/tma_range.toml sparam --corner
ss_114_85_rb_cw``, the same revision). ``make check`` holds the mismatch rows
at all three corners and at that crossing.

The figures show S21, S11 and S22 from 0.1 to 20 GHz and the group delay of
S21 at the three sign-off corners. At tt the group delay was 156 ps at
0.5 GHz, 137 ps at 2 GHz, 147 ps at 4 GHz and 194 ps at 8 GHz (curves). The
plots of ``make datasheet`` are stamped with the revision that they were drawn
on, dc1bbc8.

.. figure:: datasheet_sparam.png

   S-parameters after trim at tt, ss_cold and ff_hot (curves, revision
   dc1bbc8, extracted cells)

.. figure:: datasheet_group_delay.png

   Group delay of S21 at tt, ss_cold and ff_hot (curves, revision dc1bbc8,
   extracted cells)

At tt the noise figure was 4.90 dB at 0.5 GHz, 4.96 dB at 4 GHz and 5.14 dB
at 8 GHz. Its mean over 0.5 to 8 GHz was 4.24 dB at ss_cold and 5.74 dB at
ff_hot (curves).

.. figure:: datasheet_nf.png

   Noise figure at tt, ss_cold and ff_hot (curves, revision dc1bbc8,
   extracted cells)

With code 10 held at tt, S21 at 4 GHz was 12.35 dB at -40 C, peaked at
12.54 dB at 0 C and fell to 11.96 dB at 85 C. Over the supply it rose from
12.30 dB at 1.14 V to 12.67 dB at 1.26 V (curves).

.. figure:: datasheet_temperature.png

   S21 at 4 GHz against temperature at tt, code held (curves, revision
   dc1bbc8, extracted cells)

.. figure:: datasheet_supply.png

   S21 at 4 GHz against supply at tt, code held (curves, revision dc1bbc8,
   extracted cells)

6. Trim
=======

The trim procedure (``scripts/trim.tcl``) runs S21 at 4 GHz for all 16 codes
at the corner's process and passive corner, 1.2 V and 27 C, and picks the code
nearest 12.45 dB, the lower code on a tie. The code is then applied through the
trim pins and held over supply and temperature. The target lies under the
middle of the 11 to 13 dB window because at ss with res bcs and cap wcs the
code nearest 12.5 dB took S21 over 13 dB at 1.26 V and 0 C (note "Gain over
13 dB at ss, 1.26 V and 0 C"). Each code step added 0.17 to 0.37 dB, and the
range from code 0 to 15 was 4.099 dB at tt, 4.129 dB at ss and 3.655 dB at ff
(curves, codes bench).

The table gives S21 at 4 GHz at every code (curves, codes bench, each at 1.2 V
and 27 C, revision dc1bbc8, extracted cells).

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Code
     - tt (dB)
     - ss, passives wcs (dB)
     - ff, passives bcs (dB)
   * - 0
     - 9.49
     - 8.11
     - 10.98
   * - 1
     - 9.86
     - 8.48
     - 11.32
   * - 2
     - 10.21
     - 8.83
     - 11.65
   * - 3
     - 10.54
     - 9.17
     - 11.95
   * - 4
     - 10.86
     - 9.49
     - 12.24
   * - 5
     - 11.17
     - 9.79
     - 12.52
   * - 6
     - 11.46
     - 10.09
     - 12.78
   * - 7
     - 11.74
     - 10.37
     - 13.03
   * - 8
     - 12.00
     - 10.64
     - 13.27
   * - 9
     - 12.26
     - 10.90
     - 13.50
   * - 10
     - 12.50
     - 11.15
     - 13.71
   * - 11
     - 12.74
     - 11.39
     - 13.91
   * - 12
     - 12.96
     - 11.62
     - 14.11
   * - 13
     - 13.18
     - 11.83
     - 14.29
   * - 14
     - 13.39
     - 12.04
     - 14.47
   * - 15
     - 13.59
     - 12.24
     - 14.64

The code chosen was 10 at tt, 15 at ss with wcs passives and 5 at ff with bcs
passives. At ss with wcs passives even code 15 stays under the target, at
12.24 dB.

.. figure:: datasheet_codes.png

   S21 at 4 GHz against trim code at each process corner (curves, revision
   dc1bbc8, extracted cells)

Over the 120 crossings the code ran from 5 to 15. The table gives the code
that each process and passive corner chose (crossings, revision 001bdc7).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Process
     - res bcs, cap bcs
     - res bcs, cap wcs
     - res wcs, cap bcs
     - res wcs, cap wcs
   * - tt
     - 5
     - 7
     - 13
     - 15
   * - ss
     - 7
     - 9
     - 14
     - 15
   * - ff
     - 5
     - 6
     - 12
     - 15

7. Start-up and enable
======================

bias_gen starts from its own start-up circuit when the supply comes up with en
high, and again when en rises. With en low the multiplier is held off and the
cells draw no current. The startup bench ramps the supply in 1 us with en high
and code 8, pulls en low from 8 to 10 us and lets the driver release it at
17 us. The settling time runs from the end of the ramp, or from the enable
edge, to the bias current within 2 percent of its final value. The supply
current counts the currents of both feed chokes with that of vdd.

The table gives the start-up figures. The tt column is from the startup bench
at tt, revision ecda392, and the least and greatest values from the same bench
at the 48 crossings at -40 and 85 C (``make crossings``, revision 001bdc7,
whose circuits are those of 1c83adc), extracted cells. Both settling times are
longest at ss, 1.14 V, -40 C with res bcs and cap wcs, and the current with
en low is largest at ff, 1.26 V, 85 C.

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
     - 0.039
     - 0.56
     - 3.32
     - us
     - tt, crossings
   * - Bias settled after enable
     - 1.06
     - 1.73
     - 3.50
     - us
     - tt, crossings
   * - Supply current with en low
     - 0.050
     - 0.36
     - 4.67
     - uA
     - tt, crossings
   * - Supply current with en floating
     - 0.0075
     - 0.21
     - 4.02
     - uA
     - tt, crossings

At tt the startup bench took 158.6 s of analysis time, its trim search
included (``signoff sim signoff/tma.toml startup --corner tt`` on revision
ecda392, whose circuits are those of 1c83adc, extracted cells). It is allowed 60
minutes: over the crossings its slowest run, at ff, 1.14 V, -40 C with bcs
passives, took 2263 s (38 minutes) of analysis time (``make crossings``,
revision 001bdc7, extracted cells).

8. Supply power
===============

The amplifier drew 23.93 mW at tt, 1.2 V, 27 C and code 8, bias_gen included
(power bench at tt, the mean over 3.5 to 4 us of a transient from the supply
ramp, ``signoff sim signoff/tma.toml power --corner tt`` on revision ecda392,
whose circuits are those of 1c83adc, extracted cells). Both feed chokes hang on the bench's supply source, so the figure
counts the currents of feed_mid and feed_out with that of vdd. The limit of
the specification is 40 mW, at code 8.

The power bench also gives the supply power and current at the operating
point of the code that the trim chose and of code 15, the most that any trim
draws. At tt the trim chose code 10: 25.31 mW and 21.09 mA. Code 15 draws
28.71 mW and 23.93 mA, and code 8 19.96 mA, from the same run.

The table gives the largest supply power and current over the 48 crossings
at the ends of the supply and temperature ranges, each at its own trimmed
code (power bench in ``make crossings``, revision 1c857f1, extracted cells).
The largest of each comes at ss, 1.26 V, 85 C with res bcs and cap wcs,
where the trim chose code 9. The least are given for comparison.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Least
     - Largest
     - Unit
   * - Supply power at code 8
     - 17.27
     - 34.13
     - mW
   * - Supply power at the trimmed code
     - 19.73
     - 35.10
     - mW
   * - Supply current at the trimmed code
     - 17.30
     - 27.86
     - mA
   * - Supply power at code 15
     - 21.24
     - 40.89
     - mW
   * - Supply current at code 15
     - 18.63
     - 32.45
     - mA

bias_gen alone drew 2.25 mA at code 10 at tt (model bench at tt, revision
1c83adc, extracted cells). At code 8 it draws 2.14 mA at tt, 1.67 mA at
ss_cold and 2.88 mA at ff_hot, with a loop gain of its multiplier of 0.55 at
most (``signoff run signoff/bias_gen.toml`` on revision 04fd8be, extracted
cell, SIGNOFF PASS).

9. Layout
=========

Each drawn cell is clean in DRC and matches its schematic in LVS
(``signoff/gain_cell_t1.toml``, ``signoff/gain_cell_t2.toml``,
``signoff/bias_gen.toml``). The whole core is drawn as well (section 9.1),
but the amplifier's benches do not use it yet: they simulate the three
drawn cells and carry the parts below as estimates.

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

9.1 Drawn core
--------------

The core (``layout/tma_core.tcl``) places the two gain cells of each tier and
bias_gen and draws the line padding, the terminations with their banks and
strap dampers, the rhigh gate resistors, Cc, C_in, C_out, the decoupling and
the wires between them. It is 957.4 by 992.8 um (its GDS, revision 578c143),
with the three coil bands
left empty, and it is clean in DRC, matches its netlist in LVS and meets its
own row (``signoff/tma_core.toml``, revision 66ddb28). vdd, vcas and the
damped supply bank are decoupled by thin-oxide nMOS, to keep the MIM area
under the deck's limit ("TMA2X2 core floorplan", section 4). The table
gives its pins.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Pins
     - Use
   * - cin_top, input, g1a, tap_in, g1b, rg
     - input port capacitor and the input line's nodes, each a branch of its
       own
   * - mid1, rd, cc_a, mid2, cc_b, ri
     - the interstage line's nodes
   * - out1, sh1, out2, sh2, cout_plate, cout_top
     - the output line's nodes and the output port capacitor
   * - ri_strap, rd_strap, sh1_strap, sh2_strap
     - strap dampers to the supply ring
   * - en, trim[3:0]
     - enable and trim code, on bias_gen's west edge
   * - vdd, vss
     - supply and ground, in pieces that the rings join

Its own row holds the real part of the impedance into the rg pin at 0.5 GHz
to 52 to 73 ohm; the extracted core reads 62.2 ohm at tt and 54.9 to
70.1 ohm over the three corners from -40 to 85 C (``signoff sim
signoff/tma_core.toml tma_core``, revision 66ddb28). The 9.24 ohm between
Rg's bank and the vb1 bank is a drawn rppd, and the core is extracted with
capacitance only, so the resistance of its wires is not in that figure. Three parts are not done and stand in ``signoff/pending``: the
amplifier's benches on the extracted core, its wire resistance, and its
crossings. A scratch run of the extracted core in the top level at tt gave a
ripple of 1.49 dB, 0.01 dB inside the limit, and 0.46 dB more gain at 8 GHz
than the estimates give, so the lines must be retuned before the
benches move to it ("TMA2X2 core floorplan", section 4.3).

.. figure:: layout_tma_core.png
   :width: 90%

   tma_core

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

The model is the amplifier's own top level, lines, coil and wire models and
kit passives, with each gain cell and bias_gen replaced by a Verilog-A module
(``model/``), compiled by OpenVAF (``make model``, into ``build/model/``).
bias_gen reads the code from its trim pins and gives vb1, vb2, vcas and its
supply current as quadratics in code, supply and temperature, with vcas held
under the supply, each output through its output resistance and all switched
by en. Each gain cell is a transconductor whose bias current, gm and square
and cubic terms are quadratics in its gate bias (taken through a 1 us
low-pass), its cascode voltage and temperature, with a lag of one pole and one
first-order all-pass, a gate capacitance with its series resistance, a gate
to drain capacitance, and an output conductance and capacitance with its
series resistance, each a plane in the same variables.

The model bench (``benches/model.tcl``) fits one parameter set at each corner
from runs of bias_gen and of each cell alone, never from the amplifier's
operating point, as "TMA2X2 benches", section 2 describes, and writes it into
its run folder as ``model_cells.spice``. ``make cards`` copies the sets of the
three sign-off corners into ``model/cells_tt.spice``,
``model/cells_ss_cold.spice`` and ``model/cells_ff_hot.spice`` (revision
1fbcaa2).

The table gives the cells' parameters at their expansion points at tt (drain
at 1.1 V, vcas at 1.131 V, 27 C; ``model/cells_tt.spice``, fitted to the
extracted cells). At code 8, 1.2 V and 27 C the card's bias_gen gives vb1 at
0.737 V, vb2 at 0.732 V and vcas at 1.131 V through 158, 161 and 1247 ohm,
and draws 2.14 mA.

.. list-table::
   :header-rows: 1
   :widths: 16 36 16 16 16

   * - Parameter
     - Meaning
     - gain_cell_t1
     - gain_cell_t2
     - Unit
   * - ``vg0``
     - Gate bias of the expansion
     - 0.737
     - 0.732
     - V
   * - ``id0``
     - Drain current
     - 5.94
     - 2.97
     - mA
   * - ``gm1``
     - gm
     - 37.6
     - 19.3
     - mS
   * - ``gm2``
     - Second-order coefficient
     - 56.4
     - 32.8
     - mA/V^2
   * - ``gm3``
     - Third-order coefficient
     - -96.5
     - -28.2
     - mA/V^3
   * - ``tau_pole``
     - Pole of the lag
     - 3.48
     - 4.01
     - ps
   * - ``tau_pass``
     - All-pass of the lag
     - 2.19
     - 2.12
     - ps
   * - ``cin``
     - Gate capacitance
     - 184.3
     - 89.1
     - fF
   * - ``rin``
     - Its series resistance
     - 6.93
     - 13.52
     - ohm
   * - ``cgd``
     - Gate to drain capacitance
     - 2.43
     - 1.31
     - fF
   * - ``gds``
     - Output conductance
     - 0.150
     - 0.070
     - mS
   * - ``cout``
     - Output capacitance
     - 95.4
     - 74.4
     - fF
   * - ``rout``
     - Its series resistance
     - 1.62
     - 2.31
     - ohm

The table gives the model's figures at the three sign-off corners (``make
cards``, revision 1fbcaa2, model against the extracted cells). The unfitted
error is the largest difference from the transistors' S21 at 4 GHz at the
trimmed code less and more 3, at 1.14 and 1.26 V and at -40 and 85 C, one
change at a time, where the card was not fitted; a row of the project's own
in ``signoff/tma.toml`` holds it to 0.5 dB.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - abs(model S21 - transistor S21) at 4 GHz, trimmed code
     - 0.015
     - 0.076
     - 0.044
     - dB
   * - Same, largest at the unfitted points
     - 0.080
     - 0.102
     - 0.084
     - dB
   * - Model S21 at 4 GHz
     - 12.52
     - 11.89
     - 12.17
     - dB
   * - Model ripple, 0.5 to 8 GHz
     - 0.73
     - 0.92
     - 1.50
     - dB
   * - Model highest S11, 0.5 to 8 GHz
     - -14.10
     - -12.89
     - -14.79
     - dB
   * - Model highest S22, 0.5 to 8 GHz
     - -14.18
     - -11.73
     - -15.35
     - dB
   * - IIP3 at 4 GHz, model
     - -5.92
     - -6.33
     - -6.07
     - dBm
   * - OIP3 at 4 GHz, model
     - 6.32
     - 5.26
     - 5.79
     - dBm
   * - Peak swing of two -25 dBm tones at the gates
     - 177.3
     - 166.0
     - 175.1
     - mV

At tt the unfitted points give, against the transistors, 11.74 against
11.74 dB at code 7, 13.21 against 13.18 dB at code 13, 12.38 against 12.30 dB
at 1.14 V, 12.64 against 12.67 dB at 1.26 V, 12.40 against 12.35 dB at
-40 C and 11.97 against 11.96 dB at 85 C (``unfitted.txt`` of the same runs).
The largest error over the three corners, 0.102 dB, is at ss_cold and 85 C.
The 48 crossings of ``make crossings`` ran the model of the first release
(revision 001bdc7), which refitted at each crossing; it lay 0.006 to 0.062 dB
from the transistors there ("TMA2X2 corner crossings"). The crossings have not
run the present model.

IIP3 is a stretch row of the specification (-12 dBm or better) and gates
nothing. The two-tone runs drive tones of equal level at 4.00 and 4.02 GHz
from a 50 ohm source into 50 ohm and read the products at 3.98 and 4.04 GHz.
The intercept is taken at -25 dBm a tone, and the runs at 1 dB and 3 dB below
it must show the products falling 3 dB/dB; at tt they fell 2.991 and
2.993 dB/dB over the two steps.

The same two-tone runs on the transistors (review bench twotone, ``signoff
sim signoff/tma.toml twotone --corner tt``, revision 1fbcaa2, extracted
cells, reltol 1e-5) gave an IIP3 of -5.95 dBm and an OIP3 of 6.27 dBm at tt,
with the products falling 2.91 and 2.93 dB/dB over the two steps, so the
model's IIP3 lies 0.04 dB above the transistors'. The same bench gives the
transistors' 1 dB compression point at 4 GHz: -14.69 dBm in and -3.19 dBm
out. It took 116 minutes, so it is left out of CI.

.. figure:: datasheet_twotone.png

   Two-tone output of the model at tt and the IIP3 construction (curves,
   model bench, revision 1fbcaa2, model)

To use the model in a system simulation, load both compiled modules into
ngspice (``osdi build/model/tma_gain_cell.osdi`` and ``osdi
build/model/tma_bias.osdi`` in ``.spiceinit``, or ``pre_osdi`` in the deck),
include the kit's model libraries at the corner, one set of model cells,
``spice/tma2x2.spice`` and ``spice/external.spice``, instantiate ``tma2x2``
with the pins of section 2, and hang an ``external_choke`` on each feed pin as
section 4 gives. The drain current is fitted over 0.2 V either side of each
gate bias, which holds two tones up to about -24 dBm each, or one tone up to
about -18 dBm, at the tier-2 gates; above that, at the compression point for
one, it is an extrapolation. A scratch run of the model of revision 1fbcaa2 at
tt, not kept in the repository, put its input 1 dB compression point at
-14.92 dBm, against -14.69 dBm for the
transistors. The model holds over codes 0 to 15, 1.14 to 1.26 V and -40 to
85 C at the corner that it was fitted at. It has no noise and no start-up.

12. Sign-off
============

``make check`` runs ``signoff run --release`` on every configuration in
``signoff/``, and each ends SIGNOFF PASS in this release. ``signoff/pending``
holds five rows of the project's own: the tone gain with the drawn gate
resistance (section 13), which no configuration checks, three parts of the
drawn core that are not done (section 9.1), and the present model at the
crossings (section 11). ``signoff/tma.toml`` holds the locked rows of the
specification at tt, ss_cold and ff_hot, ten mismatch samples at each with
the code of the circuit without mismatch held, the planted faults, and the
model's unfitted-point row of the project's own (section 11). The project's own configuration
``signoff/tma_range.toml`` keeps the crossings that once missed a row, seven
corners at 1.2 V that pair temperature with the resistor corners, and two
points at 0 C inside the temperature span, as rows of its own, with its
held-code mismatch rows at the crossing of least gain (ss, 1.14 V, 85 C, res
bcs, cap wcs). Each drawn cell has its own configuration
(``signoff/gain_cell_t1.toml``, ``signoff/gain_cell_t2.toml``,
``signoff/bias_gen.toml``) with DRC, LVS and rows on the extracted cell
alone, and so has the drawn core (``signoff/tma_core.toml``, section 9.1). ``make crossings`` ("TMA2X2 corner crossings") runs the benches at the
crossings outside CI.

The ten mismatch samples at tt give 12.29 to 12.53 dB at 4 GHz with the
typical code held, and the ten at the crossing of least gain 11.01 to
11.11 dB, 0.01 dB above the floor (section 5, ``signoff sim`` of the sparam
bench on ``signoff/tma.toml`` and ``signoff/tma_range.toml``, revision
ecda392, extracted cells).

The planted faults are patches that the tests apply to a copy of the
project. startup_gate (the start-up NOR gate of bias_gen takes en for en_b)
is caught by the startup_enable row, t2_cs_fingers (the tier-2 CS device
drawn with 19 of its 25 fingers) by the gain_4g row, cs_source_strap (a
layout slip in gain_cell_t2) by LVS, and rg_bank_tie (Rg's bank drawn
without its tie to vss) by the core's LVS.

Some figures have aims beyond the rows of the specification, set for a
cascade of two matrices on one code, and these are not reached ("TMA2X2
corner crossings", section 6). Over the crossings the gain at 4 GHz spans
11.08 to 12.87 dB against an aim of 11.3 to 12.7 dB with a spread of 1.2 dB
or less for each process and passive corner (up to 1.79 dB at ss with res
bcs and cap wcs). The worst ripple of each process and passive corner is 1.08
to 1.48 dB against 1.0 dB. From 1.14 to 1.26 V the gain moves 0.39 to
0.60 dB at tt and ff and up to 1.09 dB at ss with res bcs, against 0.3 dB,
because at ss vcas follows the supply and the CS drains sit near the edge of
saturation. The least S21 from 0.5 to 8 GHz is 10.35 dB against 11 dB.

13. Not verified
================

The following is not verified in this release.

- The coils are not drawn, and their inductance, capacitance to substrate
  and Q are estimates (section 10). Every bench holds them at Q = 10 at
  4 GHz.
- The amplifier's benches simulate the port capacitors, the decoupling banks
  and the wires between the cells as estimates ("TMA2X2 core floorplan",
  sections 2 and 3), not as the drawn core (section 9.1).
- The external chokes' own self-resonance is not modelled, and no bond wire
  over 1 nH or land over 60 fF is simulated.
- The coupling between the bond wires of rf_out and feed_out is not
  simulated.
- The benches meet rf_in and rf_out with 50 ohm at the core's pins, without
  pads or bond wires.
- The extraction of the cells is capacitance only, with no resistance of the
  wiring inside the cells, and the gate resistance is computed ("TMA2X2 gate
  resistance of the cells") and simulated in a review bench only. With it
  the function bench at ss, 1.14 V, 85 C, res bcs, cap wcs gives a tone gain
  of 10.99 dB, under the floor of 11 dB (gate_resistance review bench,
  revision 49cda8b), and ``signoff/pending`` lists that miss.
- Mismatch is run only at tt, ss_cold and ff_hot and at the crossing of
  least gain (ss, 1.14 V, 85 C, res bcs, cap wcs), ten samples each. At that
  crossing S21 at 4 GHz is 11.01 to 11.11 dB (sparam bench on
  ``signoff/tma_range.toml``, revision ecda392, extracted cells).
- The function, startup, model, power and margins benches ran at the 48
  crossings at -40 and 85 C only, not at 0, 27 and 55 C, where only the
  sparam bench ran.
- The model's IIP3 and compression are compared with the transistors' at tt
  only (compression in a scratch run), and the model is an extrapolation
  beyond the 0.2 V window of its fit (section 11).
- The model is judged at points it was not fitted at only at tt, ss_cold
  and ff_hot; the crossings ran the model of the first release.
- The eye, the line phases and gain equation, and the transistors' two-tone
  intercept are review benches run at tt only, and the gate resistance bench
  at tt and at the crossing of least gain only.
- Electrostatic discharge is not simulated at any pin, the feed pins
  included, and latch-up beyond the kit's DRC rules and ageing are not
  verified.
