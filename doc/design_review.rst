======================
TMA2X2 design review
======================

1. Review
=========

The plan of TMA2X2 was reviewed before any design work by reviewers who had no
part in it and worked from the specification and the plan alone. They reported
ten faults, R1 to R10, each with a failing case, and the plan was fixed before
the circuits were drawn. A second reading of the plan added four cases, S1 to
S4. The first stage of the design was then read again as at a design review
and run at points of the specified range beyond the three sign-off corners,
which added six findings, F1 to F6. The first release was then reviewed whole (G1 to G9), the plan
for the second release was reviewed (H1 to H6), and the proposal for buildable
feeds and returns was reviewed before it was designed (P1 to P7). This
document keeps the result: the failing case, its severity, the fix or the
reason for none, and the test or run that covers it, with the figures that
were measured. Sections 2 to 6 give figures of the first release, from the
revisions that they name; sections 7 to 9 give those of this release.

Every figure below comes from ngspice with the two gain cells simulated from
the netlists extracted from their Magic layouts and bias_gen simulated from its
xschem netlist with cap_cpara wire loads, unless the text says otherwise. None
comes from the behavioural model. ``make check`` is the sign-off
run of this release, ``BENCH at CORNER`` is ``signoff sim signoff/tma.toml
BENCH --corner CORNER``, and ``make crossings``, ``make review`` and ``make
sweep`` are the targets of the same names, all on this release. The crossings
configuration is the one that ``make crossings`` writes into
``build/crossings/crossings.toml``.

2. Findings
===========

The table lists every finding of the review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 26 17 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - This release
   * - R1
     - The rsil terminations move -21 and +18 percent at -40 and 85 C while
       the code is held from 27 C, so the gain at 4 GHz drifts by about
       1 dB and the gain at 0.5 GHz by 2 to 3 dB.
     - high
     - The bias resistor is 85 percent rsil and 15 percent rppd. Rg and Ri
       are about 26 percent rsil in series with rppd, and the lines were
       tuned over temperature and the resistor and capacitor corners
       together (S1).
     - sparam at ss_cold and ff_hot in ``make check``; ``make sweep``;
       ``signoff/tma_range.toml``; ``make crossings``
     - ``make sweep`` at tt, code 8: 12.32, 12.56, 12.57, 12.45 and
       12.18 dB at -40, 0, 27, 55 and 85 C, ripple 0.55, 0.52, 0.48, 0.48
       and 0.48 dB. Over the crossings 11.24 to 12.82 dB.
   * - R2
     - All tier-1 current through Ri leaves the tier-1 cascode in triode
       when hot at 1.14 V with rsil wcs.
     - high
     - The tier-1 current comes from VDD through an 80 nH feed choke beside
       Ri.
     - function at every corner prints ``interstage_v`` and
       ``headroom_mv``; the crossings
     - Interstage (mid2) 1.046 V at tt and 1.010 V at ss_cold. Headroom
       118.6, 101.7 and 52.5 mV at tt, ss_cold and ff_hot. Over the
       crossings the interstage sits at 0.94 to 1.13 V and the least
       headroom is 7.3 mV (ss, 1.14 V, 85 C, res bcs, cap wcs).
   * - R3
     - An output taper designed for 33 ohm meets the 50 ohm port with a
       reflection on a line open at its far end; S22 peaks near -6 dB.
     - high
     - Taper of 100 then 50 ohm for the 50 ohm port, drain shunts of
       about 250 ohm (rsil, out1) and 120 ohm (rppd, out2), no absorber at
       the output node, and a damped VDD decoupling bank.
     - sparam at every corner prints ``s22_max_db`` and ``s22_peak_ghz``
     - S22 peak -12.4 dB at 1.6 GHz (tt), -12.0 dB at 1.45 GHz (ss_cold),
       -13.5 dB at 1.75 GHz (ff_hot). Over the crossings -10.4 dB at
       worst.
   * - R4
     - Ripple of 4.2 dB at typical from a full end coil, unequal phase per
       section and a shunt-loss coil model.
     - high
     - Half-section ends, series-loss coils with Q = 10 at 4 GHz, line
       values tuned over temperature and the resistor and capacitor
       corners with the gain cells extracted.
     - lines at tt (``make review``); sparam ripple
     - Ripple 0.48 dB at tt, 1.27 dB at worst over the crossings.
       Section 4.1.
   * - R5
     - Noise figure over 7 dB at ff_hot from the tier-1 drain noise and
       gate-resistor noise.
     - high
     - Tier-1 gates DC-coupled through Rg, tier 1 at 40 mS, tier-2 gate
       resistors of 162 kohm rhigh, kc of 0.96.
     - noise at every corner, with each source's share
     - 4.77, 4.11 and 5.45 dB at tt, ss_cold and ff_hot, 5.85 dB at worst
       over the crossings. Section 4.2.
   * - R6
     - A linear 4-bit DAC gives steps of up to 2.5 dB and cannot add 3 dB
       above code 8.
     - medium
     - A base leg of 26 LSB plus legs of 8, 4, 2 and 1 LSB, switched at
       their gates.
     - codes at tt, ss_cold and ff_hot (``make review``)
     - Range 4.05 dB, largest step 0.37 dB at tt. Section 4.3.
   * - R7
     - A vcas replica does not fit at ss, -40 C and 1.14 V, so the CS
       device leaves saturation.
     - medium
     - vcas is VDD through an rppd and cmim filter, decoupled at the top
       level as well, so the CS devices get all the headroom there is. A
       clamp holds vcas below VDD only where the replica cascodes would
       leave saturation (F4).
     - margins at tt and ss_cold (``make review``) and over the crossings
     - Least margin of the bias-carrying devices 110.2 mV at tt, 109.1 mV
       at ss_cold, 19.6 mV over the crossings. Section 4.4.
   * - R8
     - The gain equation counted the coupling divider once although both
       tiers were AC-coupled.
     - medium
     - Tier 1 is DC-coupled, so kc enters once.
     - lines at tt (``make review``)
     - Equation 12.70 dB against 12.57 dB simulated. Section 4.5.
   * - R9
     - The function transient at a fixed 8 ps step takes 400,000 points and
       minutes a corner.
     - medium
     - The tone starts after the bias has settled, and the step before it
       is left to the error control.
     - CPU time of each bench in "TMA2X2 benches"
     - function 122 to 127 s a corner with about 7,200 accepted points,
       with one extracted device a finger; ``make check`` 9 min 14 s of
       wall time on 8 cores.
   * - R10
     - A floating en or trim pin half-turns a DAC leg and draws crowbar
       current.
     - low
     - en has a weak pull-down, an nmos of 0.15 by 20 um. en and trim must
       be driven.
     - startup releases the en driver and prints ``float_ua``
     - 0.21 uA at tt, 0.08 uA at ss_cold, 4.03 uA at ff_hot, most of it
       the leakage of the off DAC legs.

3. Review of the first stage
============================

The table lists the findings of the review of the first stage. F5 to F7 came
from a reading of the next stages' work against signoff's documentation.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 26 17 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - This release
   * - F1
     - The gain held at the three sign-off corners but not over the range:
       9.31 dB at ss, 1.14 V, 85 C, res and cap bcs; 13.42 dB at ss,
       1.26 V, -40 C, bcs; ripple 1.59 dB at ff, 1.14 V, 85 C, wcs. The
       multiplier and every DAC leg of bias_gen left saturation at ss,
       1.14 V, 85 C, and the gain moved 7.6 dB/V with the supply at tt.
       The first crossings run (revision 09d10dd) missed rows at 15 of the
       48 crossings.
     - high
     - bias_gen redrawn: multiplier in moderate inversion, DAC legs
       switched at their gates, supply feed-forward into the multiplier
       resistor, start-up detector and NOR, vcas clamp. The cascodes of the
       cells widened, the lines retuned with the cells extracted, the trim
       target raised to 12.5 dB to centre the drift. Notes
       "bias_gen out of saturation at ss, 85 C and 1.14 V", "Gain moving with the supply", "Gain cells in triode at ss, 85 C and 1.14 V",
       "Start-up injector left on in operation", "vcas clamp too soft, and a replica cascode out of saturation under it", "Ripple at the capacitor corners with the gain cells extracted".
     - ``make crossings`` ("TMA2X2 corner crossings"); the 15 crossings and
       their rows in ``signoff/tma_range.toml``; margins over the crossings
     - Every locked row met at all 48 crossings with all three leaf cells
       extracted and the wire loads of the core (revision f5b48d3), the
       model rows included. Over the crossings: gain at 4 GHz 11.27 to
       12.83 dB, tone gain 11.23 to 12.79 dB, ripple 1.26 dB, S11
       -11.9 dB, S22 -10.4 dB, NF 5.86 dB, headroom 6.2 mV, settling
       3.57 us, model error 0.016 dB at worst. The margins bench gives a least Vds -
       Vdsat of 111.2 mV at tt and 107.5 mV at ss_cold with bias_gen
       extracted; over the crossings it ran only with bias_gen from its
       schematic (revision 4bb30d6), where every bias-carrying device kept
       19.6 mV or more. From 1.14 to 1.26 V the gain moves 0.25 to 0.58 dB
       at tt and ff and up to 1.14 dB at ss with res bcs, so the aim of 0.3
       dB is met at none of the ss crossings with res bcs. The aims kept for
       the layout (11.3 to 12.7 dB, ripple 1.2 dB) are missed by up to 0.13
       and 0.06 dB.
   * - F2
     - Held-code mismatch ran at tt only; at ss_cold the ten samples reached
       11.20 dB.
     - high
     - A held-code mismatch row at the crossing with the lowest gain.
     - rows ``gain_4g_mismatch_range`` and ``ripple_mismatch_range`` at
       ss_114_85_rb_cb in ``signoff/tma_range.toml``
     - 11.29 to 11.37 dB and 1.07 to 1.17 dB of ripple over the ten
       samples; 12.42 to 12.60 dB at tt, with all three cells extracted.
   * - F3
     - No simulation carried the gate resistance of the gain cells.
     - medium
     - Plain sg13_lv_nmos with every finger contacted at both ends and two
       gate buses fed at both ends; 1.55 to 2.05 ohm computed
       ("TMA2X2 gate resistance of the cells"). The RF MOS is not used.
     - ``gate_resistance`` at tt (``make review``) and at ss_114_85_rb_cb
       on the crossings configuration
     - With the resistance added S21 at 4 GHz falls 0.01 dB, the ripple
       falls by 0.04 dB at most and the NF rises 0.10 dB, at tt and at the
       crossing alike. Section 4.6.
   * - F4
     - The replica cascodes of bias_gen left saturation at ff_hot.
     - medium
     - The vcas clamp, with both replica cascodes at the density of the
       tier-1 cascode.
     - margins over the crossings
     - The replica cascodes keep 41 mV or more at every crossing (bias_gen
       from its schematic, revision 4bb30d6; not rerun on the drawn cell).
   * - F5
     - Extracted devices are renumbered, so the device probes of the
       function and margins benches would vanish and the headroom rows
       would fail with no figure.
     - high
     - The benches find each device by its nets in the netlist they are
       given (``scripts/devices.tcl``), with drain and source taken either
       way round, because the extraction exchanges them finger by finger.
     - Tcl tests ``devices.test`` (renumbered devices in both orders,
       split and exchanged fingers, a cell with no match fails); function
       at tt on both netlists
     - Headroom 124.8 mV on the schematic cells and 124.9 mV on the
       extracted ones at tt, before the lines were retuned.
   * - F6
     - A planted fault that patches only a schematic moves nothing once its
       cell is drawn.
     - high
     - Every planted fault in a drawn cell patches its layout script, and
       its build remakes the layout. ``cs_source_strap`` patches the
       drawing values of gain_cell_t2. ``t2_cs_fingers`` gives the CS
       device of gain_cell_t2 19 fingers in place of 25, in its schematic
       and in the layout scripts. ``startup_gate`` patches the NOR
       gate's pmos in the bias_gen schematic and the one line of
       ``layout/bias_gen.tcl`` that draws its gate, and is built by
       ``make netlists layout``.
     - faults check of ``signoff/gain_cell_t2.toml`` and
       ``signoff/tma.toml`` in ``make check``
     - ``cs_source_strap`` caught by LVS. ``startup_gate`` caught by the
       startup_enable row with bias_gen extracted: the multiplier stays off
       after the enable cycle at tt and ss_cold. ``t2_cs_fingers`` caught
       by the gain_4g row: the trim code runs out at 15 and S21 at 4 GHz
       reads 10.50 dB at ss_cold.
   * - F7
     - The wiring between the cells (vcas to four cells, vb1 and vb2, each
       cell to its line node, supply and ground) is in no simulation.
     - medium
     - A floorplan of the core ("TMA2X2 core floorplan") gives each wire
       between the cells its route, length and layer, and the top level
       carries its estimated load as a cap_cpara. Each padding cmim of the
       lines is smaller by the load on its node. bias_gen is drawn and
       extracted, so all three leaf cells are simulated from their
       layouts.
     - every locked row of ``signoff/tma.toml`` and the range rows of
       ``signoff/tma_range.toml`` in ``make check``; ``make crossings``
     - Every locked row met at the three sign-off corners and at all 48
       crossings (revision f5b48d3) with all three leaf cells
       extracted and the wire loads in. With the loads in and the pads
       reduced, and bias_gen still from its schematic, the sparam bench
       gave 12.52 dB at 4 GHz and 0.47 dB of ripple at tt (revision
       ab5082c), against 12.57 and 0.48 dB without them (revision 4bb30d6).

4. Runs behind the serious findings
===================================

4.1 Line loss and phase (R4)
----------------------------

The table gives S21 after trim at tt (code 8) with the coil model of Q = 10 at
4 GHz and with nearly lossless coils (a millionth of the loss), from lines at
tt.

.. list-table::
   :header-rows: 1

   * - Frequency
     - Q = 10 coils
     - Lossless coils
   * - 0.5 GHz
     - 12.15 dB
     - 12.31 dB
   * - 4 GHz
     - 12.57 dB
     - 12.84 dB
   * - 8 GHz
     - 12.41 dB
     - 13.10 dB

The coil loss costs 0.69 dB at 8 GHz and 0.27 dB at 4 GHz. The phase lag of each
section at 4 GHz, from the same run, is listed below. On the interstage and
output lines the drains feed the nodes, so these are lags of the summed waves.

.. list-table::
   :header-rows: 1

   * - Line
     - Sections and lag at 4 GHz
   * - input
     - input to g1a 8.6, g1a to tap 18.9, tap to g1b 15.4, g1b to end 8.5
       degrees
   * - interstage
     - mid1 to tap 30.7, tap to mid2 11.7, mid2 to feed 5.2 degrees
   * - output
     - out1 to out2 23.9, out2 to output 20.1 degrees

The lines were tuned for flat gain over the corners rather than for equal phase
per section, so the sections differ by more than the plan's equal-phase rule
would give.

4.2 Noise contributions (R5)
----------------------------

The table gives each group's share of the output noise at tt, from noise at tt
(code 8, NF averaged over 0.5 to 8 GHz 4.77 dB).

.. list-table::
   :header-rows: 1

   * - Group
     - 1 GHz
     - 4 GHz
     - 8 GHz
   * - source
     - 30.8 %
     - 32.0 %
     - 40.5 %
   * - Rg
     - 28.6 %
     - 26.7 %
     - 7.1 %
   * - Ri
     - 6.3 %
     - 5.2 %
     - 3.1 %
   * - tier-1 cells
     - 26.2 %
     - 27.5 %
     - 36.3 %
   * - tier-2 cells
     - 3.7 %
     - 4.1 %
     - 6.0 %
   * - coils and chokes
     - 1.2 %
     - 1.3 %
     - 2.4 %
   * - shunts and damping
     - 2.9 %
     - 3.2 %
     - 4.7 %
   * - bias_gen and other
     - 0.4 %
     - 0.1 %
     - 0.0 %

The poly resistors of the kit do make noise in ``.noise``: Rg, which is rsil and
rppd, carries 29 percent at 1 GHz, and the shunts and damping resistors carry
2.9 percent.

4.3 Trim (R6)
-------------

The table gives the trim table at each corner, taken at the corner's process
and passive corner with 1.2 V and 27 C, from codes at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 8
     - Code 15
     - Largest step
     - Range
     - Chosen code
   * - tt
     - 10.08 dB
     - 12.57 dB
     - 14.13 dB
     - 0.366 dB
     - 4.05 dB
     - 8 (12.57 dB)
   * - ss_cold
     - 9.21 dB
     - 11.71 dB
     - 13.28 dB
     - 0.366 dB
     - 4.08 dB
     - 11 (12.45 dB)
   * - ff_hot
     - 11.09 dB
     - 13.34 dB
     - 14.67 dB
     - 0.338 dB
     - 3.58 dB
     - 5 (12.61 dB)

Every step is positive and the largest is the one from code 0 to code 1. The
steps fall to about 0.2 dB toward code 15. The trim procedure takes the code
nearest 12.5 dB, above the 12 dB centre of the specification, because the gain
falls by up to 0.4 dB toward both ends of the temperature range and more at
1.14 V than it rises at 1.26 V. Over the crossings the codes run from 5 to 11.

4.4 Device margins (R7)
-----------------------

margins prints Vds - Vdsat (PSP ``vds`` and ``vdss``) of every MOS device at the
corner's trim code. The table gives the least of each group at the three
sign-off corners, from margins on the crossings configuration, whose corners
include them. Switches, inverters, the start-up devices, the vcas clamp and the
legs of trim bits that are 0 are left out of the least margin by rules on their
nets, in the bench.

.. list-table::
   :header-rows: 1

   * - Corner (code)
     - Tier-1 CS
     - Tier-2 CS
     - Cascodes of the cells
     - Multiplier MN2
     - Base DAC leg
     - Replica CS
     - Replica cascode
   * - ss_cold (11)
     - 116.2 mV
     - 173.7 mV
     - 404 mV or more
     - 355 mV
     - 209 mV
     - 109.1 mV
     - 241.5 mV
   * - tt (8)
     - 133.8 mV
     - 198.1 mV
     - 355 mV or more
     - 380 mV
     - 291 mV
     - 119.5 mV
     - 110.2 mV
   * - ff_hot (5)
     - 67.5 mV
     - 138.6 mV
     - 363 mV or more
     - 389 mV
     - 357 mV
     - 47.7 mV
     - 65.2 mV

Over all 48 crossings every bias-carrying device keeps 19.6 mV or more, least in
the replica CS at ss, 1.14 V, 85 C, res bcs, cap wcs, and the replica cascodes
keep 41 mV or more. The margins are from an operating point. The function
bench, which takes the least margin of the cells over the tone, reads 7.3 mV at
that crossing.

4.5 Gain equation (R8)
----------------------

lines evaluates S21 = (2 gm1 Zi kl) kc (2 gm2 Zout kl) at the operating point
of tt, code 8. gm1 (40.3 mS) and gm2 (20.7 mS) are the PSP gm summed over the CS
fingers of the extracted cells, Zout (29.7 ohm) is 50 ohm in parallel with the
two drain shunts, kc (0.960) is Cc against the tier-2 gate capacitance, and kl
is taken a line from the coil model (0.977, 0.957 and 0.969). Zi is taken as
50 ohm. The equation gives 12.70 dB against 12.57 dB simulated, 0.12 dB high.
The damping resistor Rd at mid1, which the equation leaves out, lowers the
interstage impedance that the tier-1 currents see. The equation serves for
sizing, and the benches for the figures.

4.6 Gate resistance (F3)
------------------------

The review bench ``gate_resistance`` trims the amplifier, then runs ``.sp`` and
``.noise`` at that code with the cell netlists as they are and with the drawn
gate resistance in series with every CS and cascode gate (1.62 ohm in the
tier-1 cells and 2.05 ohm in the tier-2 cells, the higher of each cell's two
devices, from "TMA2X2 gate resistance of the cells"). The table gives it at tt
(``make review``) and at the crossing with the lowest gain,
``signoff sim build/crossings/crossings.toml gate_resistance --corner
ss_114_85_rb_cb``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, without
     - tt, with
     - ss_114_85_rb_cb, without
     - ss_114_85_rb_cb, with
   * - S21 at 4 GHz
     - 12.57 dB
     - 12.56 dB
     - 11.24 dB
     - 11.23 dB
   * - Ripple, 0.5 to 8 GHz
     - 0.475 dB
     - 0.475 dB
     - 1.178 dB
     - 1.138 dB
   * - Mean NF, 0.5 to 8 GHz
     - 4.77 dB
     - 4.87 dB
     - 5.80 dB
     - 5.90 dB

The drawn gate resistance costs 0.1 dB of noise figure and 0.01 dB of gain, and
it is not in the benches that the rows read, because the kit's plain MOS model
gives the gate none and the extraction is capacitance only.

5. Second reading of the plan
=============================

The table lists the four cases of the second reading and where each stands.

.. list-table::
   :header-rows: 1
   :widths: 4 28 28 20 20

   * - #
     - Case
     - Fix, or reason for none
     - Test or run
     - This release
   * - S1
     - rsil drift tilts the gain beyond the ripple limit at -40 and 85 C,
       while the sign-off corners pair high resistance with cold and low
       with hot and hide it.
     - Held. With rsil-only terminations a scratch run gave 5.3 and 3.2 dB
       of ripple at -40 and 85 C, and a first fix with rsil and rppd in
       series still gave 2.61 and 2.26 dB at the opposing resistor corners
       and 1.66 dB with the resistor corner alone at 27 C. Rg and Ri are
       now 26 percent rsil, Rd and the out1 shunt are rsil so that they
       oppose the tilt, the lines were tuned over these corners and the
       capacitor corners together, and the bias resistor holds 85 percent
       rsil.
     - ``signoff/tma_range.toml``, rows ``gain_4g_range`` and
       ``ripple_range`` at tt, tt_cold, tt_hot, tt_cold_rbcs,
       tt_hot_rwcs, tt_rbcs and tt_rwcs and at the 15 crossings kept
     - Ripple 1.27 dB or less and gain at 4 GHz 11.24 to 12.82 dB at every
       one of these corners. Met.
   * - S2
     - The whole-amplifier rows could pass on schematics although the
       specification binds them on extracted transistors.
     - Held in part. The benches take the cells from ``$SIGNOFF_NETLIST``
       and the top level instantiates them by name, so the extracted cells
       replace the schematic ones once a cell's layout key is set. The two
       gain cells have theirs, and every bench simulates their extracted
       netlists. bias_gen is not drawn, so signoff prints 'simulated from
       the SPICE netlist, with no layout extracted' for it, and every
       figure reads 'on the schematic'.
     - every ``signoff run``
     - The binding rows stand on the pending list under
       ``extracted_rows`` until bias_gen and the wiring between the cells
       are drawn.
   * - S3
     - The enable start-up row passes when the bias generator never starts,
       because the final current is then the leakage.
     - Held for a bench that only times the settling. The startup bench
       finds the conducting operating point with a ``.nodeset`` in the same
       deck, and prints no settle time unless it carries 5 mA or more and
       the currents after the ramp and after the enable cycle are each
       within 5 percent of it.
     - startup at every corner; planted fault ``startup_gate`` (the pmos
       of the start-up NOR on en instead of en_b)
     - Final currents 20.5, 16.0 and 27.7 mA at tt, ss_cold and ff_hot,
       equal after the ramp and after enable. Under the planted fault the
       current is 0.13 mA after the enable cycle at tt and 0.10 mA after
       the ramp at ss_cold, and the start-up row fails in ``make check``.
   * - S4
     - Retrimming each mismatch sample removes the gain error that the row
       should measure.
     - Held for the plan. The trim procedure always runs on the header
       without its mismatch sections, so every sample keeps the code of
       the typical circuit.
     - sparam, rows ``gain_4g_mismatch`` and ``ripple_mismatch``; Tcl test
       of the header rewrite
     - Code 9 in every sample at tt, gain at 4 GHz 12.42 to 12.60 dB; code
       9 at ss_114_85_rb_cb, 11.29 to 11.37 dB (all three cells
       extracted).

6. Changes from the plan
========================

The design departs from the plan where a run showed the plan's choice to fail
or to cost more than it gave. Each change has a note in ``doc/failures/``.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Plan
     - Design
     - Note
   * - rsil terminations Rg and Ri
     - 26 percent rsil in series with rppd, so that the gain tilt stays
       within the ripple limit over temperature and resistor corners
     - "Gain tilt from the rsil terminations over temperature", "Gain ripple at opposing resistor corners"
   * - open interstage end with no absorber
     - an rsil damping resistor Rd of about 350 ohm at mid1
     - "Gain tilt from the rsil terminations over temperature", "Gain ripple at opposing resistor corners"
   * - rppd drain shunts of about 200 ohm
     - about 250 ohm rsil at out1 and 120 ohm rppd at out2
     - "Gain ripple at opposing resistor corners", "Ripple at the capacitor corners with the gain cells extracted"
   * - one interstage node for a tier-1 drain and a tier-2 gate
     - the tier-2a gate on its own node (tap), with a matching extra node
       on the input line
     - "Interstage node over its capacitance budget"
   * - 40 pF VDD decoupling
     - 44 pF plus 220 pF behind about 7 ohm of rppd, and 44 pF on vcas
     - "Supply feed resonance inside the band"
   * - bias generator of 1 mA or less, multiplier device a cell finger
     - about 2.2 mA at tt and code 8, multiplier devices of 4 um length
       with K = 8 in moderate inversion and replicas of eight fingers, for
       matching and
       supply rejection; the cells follow the multiplier current, and the
       rsil share of its resistor (85 percent) sets the temperature
       behaviour
     - "bias_gen over its 1 mA budget with two-finger replicas", "bias_gen cell current spread under mismatch", "Gain drift at a held code with half of R in rsil",
       "bias_gen out of saturation at ss, 85 C and 1.14 V"
   * - base leg of about 10 LSB
     - 26 LSB, for steps of 0.37 dB or less, with every leg switched at its
       gate
     - "bias_gen trim step at the 0.4 dB limit with a 24 LSB base", "bias_gen out of saturation at ss, 85 C and 1.14 V"
   * - vcas from a replica or from VDD through an RC filter
     - from VDD through an RC filter, with a clamp to vb1 plus one sense
       Vgs where the replica cascodes need it
     - "Replica cascodes of bias_gen in triode at ff_hot", "vcas clamp too soft, and a replica cascode out of saturation under it"
   * - multiplier supply rejection from the devices alone
     - a 57 kohm feed-forward resistor from VDD into the multiplier
       resistor
     - "Gain moving with the supply"
   * - cascode as wide as its CS
     - 1.25 times the CS in tier 1, twice in tier 2
     - "Gain cells in triode at ss, 85 C and 1.14 V"
   * - trim to the code nearest 12 dB
     - the code nearest 12.5 dB, which centres the drift over supply and
       temperature
     - "Gain moving with the supply"

7. Review of the first release
==============================

The first release was read as at a design review, with scratch runs that
changed one thing at a time on the extracted cells, and with held-out sparam
runs at 104 points of the range. This release answers G1, G2, G3, G8 (the
strap switch) and G9 (the replica ratio). G5 to G7 have their figures, benches and
datasheet entries, and the in-band aim of G5 is not reached. G4, the rest of
G8 and the aims of H1 are the next steps of the plan ("TMA2X2 architecture",
section 8) and are not answered in this release. They are findings of the
review, not rows of the specification, so ``signoff/pending`` does not list
them. Figures marked c7cb0c4
come from ``signoff sim`` of the named bench on revision c7cb0c4, with all
three leaf cells extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 26 17 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - This release
   * - G1
     - An 80 nH feed choke and a 40 nH output choke drawn as TopMetal2
       spirals are about 300 um across with 0.5 pF to substrate, which
       resonates near 0.8 GHz. With that capacitance at the feed and output
       nodes S21 at 4 GHz fell to 8.60 dB and the ripple rose to 5.7 dB.
     - high
     - Both feeds are external 1 uH chokes behind pins of their own
       (feed_mid, feed_out), with a pad of 100 fF, a bond wire of 1 nH and a
       land of 60 fF in every bench (``spice/external.spice``). Every line
       coil carries the capacitance to substrate of its TopMetal2 spiral,
       from ``scripts/parasitics.tcl coil L -quality 15``, half at each end,
       and the lines were retuned with it.
     - every bench; sparam at the sign-off corners and crossings
     - sparam at tt (c7cb0c4): 12.50 dB at code 10, ripple 0.76 dB, S11
       -14.1 dB, S22 -14.1 dB.
   * - G2
     - Every RF return between the blocks was an ideal node. 9.2 ohm in the
       vb1 return of Rg moved S21 at 4 GHz from 12.58 to 12.95 dB, and
       0.21 nH more to 13.21 dB. 0.8 ohm and 0.75 nH between the vdd
       decoupling and the returns of Ri, Rd and the shunts moved S22 from
       -12.4 to -8.5 dB.
     - high
     - Each termination and shunt returns to its own cmim bank beside it,
       tied to vb1 or to the supply ring by a damped strap, and every RF wire
       carries its resistance and inductance (TMA2X2 core floorplan,
       section 3). An undamped bank rang with its strap near 2.5 GHz (note
       "Local decoupling ringing with its strap").
     - sparam at every corner and crossing
     - S22 at tt -14.1 dB (c7cb0c4). The drawn core, with extracted wire
       resistance, follows in the next step.
   * - G3
     - At ss, 1.26 V, 0 C with res and cap bcs the first release gave
       13.02 dB at 4 GHz, above the 13 dB limit, while the crossings looked
       only at -40 and 85 C.
     - high
     - ``make crossings`` runs sparam at -40, 0, 27, 55 and 85 C, and that
       point is the corner ss_126_0_rb_cb of ``signoff/tma_range.toml``.
       The inner temperatures then found the same peak with cap wcs
       (13.06 dB at ss, 1.26 V, 0 C, revision 579f4a4), which the trim
       target of 12.45 dB cures (note "Gain over 13 dB at ss, 1.26 V and
       0 C"); that point is the corner ss_126_0_rb_cw.
     - ``signoff/tma_range.toml`` in CI; ``make crossings``
     - 12.80 dB at ss_126_0_rb_cb and 12.87 dB at ss_126_0_rb_cw; over
       the 120 sparam crossings 11.08 to 12.87 dB (``make crossings``,
       revision 001bdc7, the same circuits as 1c83adc).
   * - G4
     - The model takes vb1, vb2 and vcas from the transistors' operating
       point and linearises the cells there, so it does not follow trim,
       supply or temperature away from it.
     - medium
     - Not answered in this release: the bias generator and the cells are
       to be modelled from runs of each alone (plan, section 8.2).
     - model bench at the sign-off corners and crossings
     - open. The model bench meets its row at every corner that it runs,
       because it refits at each.
   * - G5
     - In-band gain was bounded only at 4 GHz: ss, 1.14 V, 85 C with res and
       cap bcs gave 10.58 dB at 0.5 GHz in the first release.
     - medium
     - The sparam bench prints ``gain_min_db`` and ``gain_max_db`` from 0.5
       to 8 GHz, and the datasheet gives their range over the crossings. The
       aim of 11 dB or more is not reached.
     - sparam at the crossings; "TMA2X2 corner crossings", section 6
     - least 10.35 dB (ss, 1.14 V, 85 C, res and cap bcs, at 0.5 GHz),
       ``make crossings`` on revision 001bdc7.
   * - G6
     - Supply power was stated at one code and one corner.
     - medium
     - The power bench also gives the supply power and current at the
       trimmed code and at code 15, from the operating point, and runs at
       the 48 crossings; the locked row stays at code 8.
     - power at the crossings
     - largest at the trimmed code 35.1 mW and 27.86 mA, at code 15
       40.89 mW and 32.45 mA, both at ss, 1.26 V, 85 C, res bcs, cap wcs;
       at code 8 at most 34.13 mW (power at the 48 crossings, revision
       1c857f1).
   * - G7
     - The low-frequency end closed a data eye: 10 Gb/s PRBS7 gave an
       opening of 0.20 of the level and 53 ps of crossing spread.
     - medium
     - The feeds and port capacitors of this release take the low corner to
       about 20 MHz and the group delay spread to under 60 ps at tt. The eye
       review bench measures the eye, and the datasheet's application
       section gives it with the line coding that a link needs.
     - eye at tt (``make review``), ``tests/eye.test``
     - opening 0.78 of a 212 mV level, crossing spread 14.9 ps at tt (eye
       bench on the circuits of revision 1c83adc).
   * - G8
     - ``cs_strips`` in the tier-2 cell script existed only so that the
       planted strap fault could cut the strap loop.
     - medium
     - The drawing procedure works the strip count out from the fingers,
       and ``tests/faults/cs_source_strap.patch`` cuts that loop in the copy
       for gain_cell_t2 alone. The GDS of all three cells is unchanged
       (strmcmp).
     - LVS in ``signoff/gain_cell_t2.toml``
     - cs_source_strap caught by LVS.
   * - G9
     - The tier-2 replica's cascode was 1.25 times its CS device, against 2.0
       in the cell, so the tier-2 current ratio was 3.255 against 3.125.
     - low
     - MR2C is 32 um in eight fingers, twice MR2, inside the same bias_gen
       outline. The margins bench then gives MR2C 11.8 mV at its worst
       crossing (ff, 1.26 V, 85 C, res wcs), against 42.2 mV before.
     - ``signoff/bias_gen.toml``; margins bench
     - ``signoff run signoff/bias_gen.toml`` SIGNOFF PASS.

8. Review of the plan for the second release
============================================

The plan's own review (H1 to H6) worked the feeds, the ports and the cascade
by hand. H3 to H6 belong to this step, H1 and H2 to the margins and the
cascade.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 26 17 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - This release
   * - H1
     - One code drives both matrices of a cascade, so each matrix's drift at
       a held code counts twice in dB. The first release spanned 11.27 to
       12.82 dB at ss with res bcs, and its worst ripple was 1.26 dB.
     - high
     - Aims for the single matrix at a held code over the whole range: a
       spread of 1.2 dB or less inside 11.3 to 12.7 dB, a supply change of
       0.3 dB or less, a ripple of 1.0 dB or less. ``make crossings`` gives
       them for each process and passive corner ("TMA2X2 corner crossings",
       section 6). Not reached. At ss the vcas clamp is open and vcas
       follows the supply, so the CS drain moves with it near the edge of
       saturation (CS Vds - Vdsat 60 mV at ss, 1.14 V, 27 C, res and cap
       bcs, against 106 mV at tt). Two scratch changes of bias_gen were run
       at 27 C on the circuits of revision 1c83adc at a held code: RX at
       half its length cut the supply change to 0.58 dB at ss with res and
       cap bcs, 0.17 dB at tt and -0.05 dB at ff; a second RX from vcas
       left 0.68 dB at ss. Neither reaches 0.3 dB at ss, and neither is in
       this release.
     - crossings, section 6
     - spread up to 1.79 dB, supply change up to +1.09 dB (ss, res bcs, cap
       wcs, 85 C), ripple 1.08 to 1.48 dB, gain at 4 GHz 11.08 to 12.87 dB
       (``make crossings`` on revision 001bdc7).
   * - H3
     - An on-chip choke that stays a choke to 16 GHz is about 3 nH, a
       resistive interstage feed above 16 ohm leaves tier 1 in triode at
       ss, 1.14 V, 85 C, and an active PMOS feed takes the noise figure to
       6.6 to 8.3 dB.
     - high
     - Both feeds are external chokes behind pins, as G1. The external
       choke's 3 ohm of DC resistance drops about 50 mV at the largest
       tier-1 current, where the first release's choke model dropped 0.27 V.
     - every locked row with the pins' parasitics
     - function at tt (revision 1c83adc): mid2 at 1.137 V, least
       Vds - Vdsat 116.3 mV. Over the 48 crossings mid2 lies at 1.059 to
       1.208 V and the least Vds - Vdsat is 12.7 mV, at ss, 1.14 V, 85 C,
       res bcs, cap wcs (``make crossings``, revision 001bdc7).
   * - H4
     - 20 pF port capacitors alone give 64 ps of group delay variation from
       0.5 to 8 GHz.
     - medium
     - 60.2 pF port capacitors (45 units each) with 1 uH chokes. The bottom
       plates (463 fF, ``parasitics.tcl plate``) load nodes of their own,
       which the port coils Lp and Lo3 make part of the lines.
     - sparam ``delay_spread_ps`` and ``low_corner_mhz``
     - 57.8 ps and 21.8 MHz at tt (c7cb0c4).
   * - H5
     - Magic extracts no inductance, so a drawn core would lose the wire
       inductance.
     - medium
     - Every RF wire carries its inductance in the top level. The drawn core
       is the next step, where each return keeps its inductance beside the
       extracted resistance.
     - sparam on the extracted core, next step
     - open for the drawn core.
   * - H6
     - The coils overfill their nodes (23 to 42 fF of Lo1 on out1, where
       2.4 fF of padding was left).
     - low
     - Every node counts its coils' capacitance, and the lines were retuned
       with the coils, wires, pads and plates in, over process, temperature
       and the resistor and capacitor corners (section 9, P4).
     - sparam at every corner and crossing
     - ripple 1.44 dB at ff_hot, 0.98 dB at ss_cold (c7cb0c4).

9. Review of the feeds and returns
==================================

The proposal for this step (external feed chokes, port capacitors with their
plates, coils with their capacitance, local decoupling of every return) was
reviewed before design by one reviewer who had no part in it and read only the
specification, the plan and the proposal. The reviewer worked it by hand and
with a nodal model of the three lines with ideal gain cells, and reported seven
faults. Each is answered below.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 26 17 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - This release
   * - P1
     - A local bank of 10 pF with a tie of 0.34 nH reaches 23 ohm at 3 GHz,
       and ripple rises by 3.3 dB with such nodes behind Ri and both shunts.
     - high
     - Each strap carries an rsil of about sqrt(L/C), and the bank sizes
       (5.1 to 22.8 pF) were tuned with the lines. The same ringing was seen in
       simulation before the damping was added (note "Local decoupling
       ringing with its strap").
     - sparam at every corner and crossing
     - no peak left in S21 or S22 at tt (c7cb0c4).
   * - P2
     - The output node with the C_out plate and the feed_out pad holds 310
       to 380 fF, and a 0.3 nH half coil matches only 240 fF; S22 at 8 GHz
       reaches -7.4 to -6.4 dB.
     - high
     - The plate (463 fF at 7.7 fF/pF) loads a node of its own between Lo3
       (983 pH) and the port coil (772 pH), and the feed_out pad stays on
       the output node.
     - sparam S22 at every corner and crossing
     - S22 -14.1 dB at tt, -11.7 dB at ss_cold (c7cb0c4).
   * - P3
     - A bond wire that ends in an ideal choke carries no current, so any
       land capacitance makes a series LC across the pin node; 100 fF at
       feed_mid costs 0.9 dB at 4 GHz.
     - high
     - Every bench carries a land of 60 fF at the choke end, which rings
       with the bond wire at 20 GHz, and the datasheet states that limit for
       each nH of bond wire. A sweep of the land is not run.
     - every bench
     - in every figure of this release.
   * - P4
     - Five nodes are overfilled, and moving every line to a lower cut-off
       costs 0.5 to 0.9 dB at 8 GHz, which takes the worst ripple to 1.8 to
       2.2 dB.
     - high
     - The lines were retuned by least squares over seven corners with the
       coil, pad, termination and bank values free. The worst ripple of the
       range configuration is 1.44 dB, against 1.26 dB in the first release.
     - sparam at the crossings
     - ripple 1.48 dB at worst over the 120 sparam crossings (ff, 1.26 V,
       27 C, res and cap bcs; ``make crossings``, revision 001bdc7).
   * - P5
     - With the returns counted, 45 and 35 pF and a 220 nH choke give 75 ps
       of group delay variation.
     - medium
     - 1 uH chokes and 60.2 pF port capacitors.
     - sparam ``delay_spread_ps``
     - 57.8 ps at tt (c7cb0c4).
   * - P6
     - The coil from the input plate node to g1a stays a half coil, so S11
       at 8 GHz reaches -13.6 to -10.4 dB.
     - medium
     - The input port coil is 577 pH and the coil to g1a 1139 pH, a full
       section for the plate node.
     - sparam S11 at every corner and crossing
     - S11 -14.1 dB at tt (c7cb0c4).
   * - P7
     - A 3 um TopMetal2 track gives a DC-resistance Q at 4 GHz of 5.9 to 9.9,
       under the Q of 10 that the coil model assumes.
     - low
     - Each coil's track is widened in 0.5 um steps until the Q of its DC
       resistance at 4 GHz reaches 15, which leaves room for a skin-effect
       rise of 1.5 times. Its capacitance is taken at that width, and the
       datasheet lists every coil.
     - ``tests/parasitics.test``; the datasheet's coil table
     - 3.0 to 8.0 um tracks.
