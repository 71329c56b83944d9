==================
TMA2X2 datasheet
==================

1. Description
==============

TMA2X2 is a 2x2 tapered matrix distributed amplifier for the post-amplifier of
an optical-link receiver. It gives 12 dB of flat gain from 0.5 to 8 GHz
between 50 ohm ports, on a 1.2 V supply, in IHP SG13G2 with sg13_lv MOS. It is
hard IP: the four gain cells and the bias generator are drawn, and the lines,
coils and chokes are placed outside the drawn core.

Two tiers of two cascode gain cells share a 50 ohm input line, a tapered
interstage line and a tapered output line, each a lumped ladder of coils and
cap_cmim. The tier-1 gates are DC-coupled to the input line and take vb1
through its termination. The tier-1 drains feed the interstage line, which
sits near VDD through a feed choke, and the tier-2 gates are AC-coupled to it
and take vb2 through rhigh resistors. The tier-2 drains feed the output line,
which is fed from VDD through a choke. A constant-gm beta multiplier with a
start-up circuit and a 4-bit binary current trim sets the cell currents. The
trim code is chosen once per process corner at 1.2 V and 27 C and then held.

The block diagram shows the signal path.

::

    rf_in -||-- Lg/2 --+-- Lg --+-- Lg ---+-- Lg/2 -- Rg -- vb1        input line, 50 ohm
          20 pF        |                  |
                      T1a                T1b                           tier 1, DC-coupled gates
                       |                  |
    vdd -- Rd ---------+- Li1 ---+- Li2 --+- Li2/2 -+- Ri ------ vdd   interstage, 100 then 50 ohm
                     mid1       tap     mid2        +- 80 nH --- vdd
                                 |        |
                                Cc       Cc
                                 |        |
                                T2a      T2b                           tier 2, AC-coupled gates
                                 |        |
                    (open) ------+- Lo1 --+- Lo2 -+-||-- rf_out        output line, 100 then 50 ohm
                                Rsh      Rsh      |  20 pF
                               out1     out2    40 nH -- vdd
    bias_gen: en, trim[3:0] -> vb1, vb2 (rhigh to the tier-2 gates), vcas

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
     - 50 ohm input, AC-coupled through 20 pF
   * - rf_out
     - out
     - 50 ohm output, AC-coupled through 20 pF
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

en and trim must be driven. A floating en leaves the amplifier off.

3. Operating ranges
===================

The figures of section 4 hold over the ranges below.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Quantity
     - Range
     - Note
   * - Supply, vdd
     - 1.14 to 1.26 V
     - fed through about 1 nH and 0.2 ohm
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
     - the model's two tones stay within 0.2 dB of their small-signal gain

4. Electrical characteristics
=============================

The table gives each figure at tt (1.2 V, 27 C), with its least and greatest
value over the three sign-off corners and the 48 crossings of process (tt, ss,
ff), supply (1.14, 1.26 V), temperature (-40, 85 C) and the resistor and
capacitor corners. The trim code is chosen at each corner and held. The runs
are named in the last column:

- *sign-off* is ``signoff run signoff/tma.toml`` on revision 21d9026, whose
  circuits and benches are those of this release, at tt, ss_cold (ss, 1.14 V,
  -40 C, passives wcs) and ff_hot (ff, 1.26 V, 85 C, passives bcs);
- *crossings* is ``make crossings`` on revision f5b48d3 ("TMA2X2 corner
  crossings"), the model bench included;
- *curves* is ``make datasheet`` on revision 4ae5932, and its two-tone curve
  on revision 6aee206.

Every figure comes from ngspice on the netlists extracted from the layouts of
the gain cells and bias_gen, with the estimated loads of the wires between
them, except those marked model.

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

The ten mismatch samples at tt, with the tt code held, give S21 of
12.42 to 12.60 dB at 4 GHz (sign-off). The project's own configuration
``signoff/tma_range.toml`` holds 22 corners of the range and ten mismatch
samples at its weakest crossing (ss, 1.14 V, 85 C, passives bcs), where S21 is
11.29 to 11.37 dB, and ends SIGNOFF PASS.

The figures show S21, S11 and S22 from 0.1 to 20 GHz and the group delay of
S21 at the three sign-off corners. The group delay is 267 ps at 0.5 GHz, 69 ps
at 4 GHz and 78 ps at 8 GHz at tt (curves).

.. figure:: datasheet_sparam.png

   S-parameters after trim at tt, ss_cold and ff_hot, extracted cells

.. figure:: datasheet_group_delay.png

   Group delay of S21 at tt, ss_cold and ff_hot, extracted cells

The noise figure falls from 5.3 dB at 0.5 GHz to 3.9 dB at 8 GHz at tt
(curves).

.. figure:: datasheet_nf.png

   Noise figure at tt, ss_cold and ff_hot, extracted cells

With the code held, S21 at 4 GHz moves with temperature and supply as the
figures show (curves, tt, code 9).

.. figure:: datasheet_temperature.png

   S21 at 4 GHz against temperature at tt, code held, extracted cells

.. figure:: datasheet_supply.png

   S21 at 4 GHz against supply at tt, code held, extracted cells

5. Trim
=======

The trim procedure (``scripts/trim.tcl``) runs S21 at 4 GHz for all 16 codes
at the corner's process and passive corner, 1.2 V and 27 C, and picks the code
nearest 12.5 dB, the lower code on a tie. The code is then applied through the
trim pins and held over supply and temperature. Each code step adds 0.17 to
0.37 dB, and the range from code 0 to 15 is 4.09 dB at tt, 4.11 dB at ss and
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

The code chosen is 9 at tt, 12 at ss with wcs passives and 6 at ff with bcs
passives. Over the 48 crossings it runs from 6 to 12.

.. figure:: datasheet_codes.png

   S21 at 4 GHz against trim code at each process corner, extracted cells

6. Start-up and enable
======================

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

The start-up rows are met at all 48 crossings. The slowest runs, at 1.26 V
and -40 C with bcs passives, take about 23 minutes of analysis time, so the
startup bench is allowed 60 minutes.

7. Supply power
===============

The amplifier draws 24.1 mW at tt, 1.2 V, 27 C and code 8, bias_gen
included (sign-off, power bench, the mean over 3.5 to 4 us of a transient).
The limit of the specification is 40 mW. bias_gen alone draws 2.14 mA at code
8 at tt, 1.67 mA at ss_cold and 2.88 mA at ff_hot
(``signoff run signoff/bias_gen.toml``).

8. Layout
=========

The drawn core holds the four gain cells and bias_gen. The coils, the chokes
and the port and decoupling capacitors lie outside it. Each drawn cell is clean
in DRC and matches its schematic in LVS (``signoff/gain_cell_t1.toml``,
``signoff/gain_cell_t2.toml``, ``signoff/bias_gen.toml``). The wires between
the cells are not drawn. Their loads are estimated from "TMA2X2 core
floorplan" and carried by the top level as cap_cpara.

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

9. Behavioural model
====================

The model is the amplifier's own top level, lines, coil and choke models and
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
``model/cells_ff_hot.spice``.

The table gives the parameters of the two gain cells at tt and code 9
(``model/cells_tt.spice``, from ``make cards`` on revision 7cfc329, fitted to
the extracted cells; they equal those of the sign-off run). At the same point bias_gen holds vb1 at 0.742 V,
vb2 at 0.741 V and vcas at 1.132 V through 156, 163 and 1274 ohm, and draws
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

The table gives the model's figures (sign-off, model bench, and crossings).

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

The model's S21 matches the transistors' at 4 GHz within 0.016 dB at every
sign-off corner and crossing, against the limit of 0.5 dB. Its ripple, S11 and
S22 follow the transistors' within 0.06 dB at the sign-off corners. IIP3 is a
stretch row of the specification (-12 dBm or better) and gates nothing. The two-tone runs
drive tones of equal level at 4.00 and 4.02 GHz from a 50 ohm source into
50 ohm and read the products at 3.98 and 4.04 GHz. The intercept is taken at
-25 dBm a tone, and the runs at 1 dB and 3 dB below it must show the products
falling 3 dB/dB.

The same two-tone runs on the transistors at tt (review bench twotone,
``signoff sim signoff/tma.toml twotone --corner tt`` on revision 21d9026,
extracted cells, reltol 1e-5) give IIP3 of -4.07 dBm and OIP3 of 8.31 dBm,
with the products falling 2.94 and 2.95 dB/dB over the two steps. The model's
IIP3 is 0.41 dB higher at the same point. Each transistor run takes about
20 minutes, so the bench is left out of CI.

.. figure:: datasheet_twotone.png

   Two-tone output of the model at tt and the IIP3 construction

To use the model in a system simulation, load both compiled modules into
ngspice (``osdi build/model/tma_gain_cell.osdi`` and ``osdi
build/model/tma_bias.osdi`` in ``.spiceinit``, or ``pre_osdi`` in the deck),
include the kit's model libraries at the corner, one set of model cells and
``spice/tma2x2.spice``, and instantiate ``tma2x2`` with the pins of section 2.
The cubic drain current is fitted over 60 mV either side of the gate bias,
and outside that window it is an extrapolation. The intercept comes from runs
at -25 dBm a tone and below, and the model's compression at higher levels was
not compared with the transistors. The model has no noise and
no start-up.

10. Not verified
================

The following are not verified in this release:

- the wires between the cells are not drawn, and their loads are estimates;
- the coils, chokes and port and decoupling capacitors are not drawn, and the
  coils are lumped models with a Q of 10 at 4 GHz;
- the extraction is capacitance only, with no resistance of the wiring inside
  the cells, and the gate resistance is computed ("TMA2X2 gate resistance of
  the cells") and simulated in a review bench only;
- mismatch away from tt and the weakest crossing;
- the model's IIP3 against the transistors at corners other than tt, and the
  model's large-signal behaviour beyond -25 dBm a tone;
- electrostatic discharge, latch-up beyond the kit's DRC rules, and ageing.
