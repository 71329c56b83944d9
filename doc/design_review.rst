======================
TMA2X2 design review
======================

1. Review
=========

The plan of TMA2X2 was reviewed before any design work by reviewers who had no
part in it and worked from the specification and the plan alone. They reported
ten faults, R1 to R10, each with a failing case, and the plan was fixed before
the circuits were drawn. A second reading of the plan added four cases, S1 to
S4. This document keeps the result: the failing case, its severity, the fix or
the reason for none, and the test or run that covers it, with the figures that
this release measured.

Every figure below comes from ngspice on the schematic cells (xschem netlists
with cap_cpara wire loads) and the SPICE levels above them. None comes from an
extracted layout or from the model, because neither exists yet. A run named
``signoff run`` is ``make signoff``, and ``BENCH at CORNER`` is
``signoff sim signoff/tma.toml BENCH --corner CORNER``, both on this release.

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
     - The bias resistor is 70 percent rsil and 30 percent rppd, which makes
       the gain at 4 GHz flat within 0.5 dB. Rg and Ri are rsil in series
       with rppd, which cuts their drift to about a third.
     - sparam at ss_cold and ff_hot in ``signoff run``; ``make sweep``;
       ``signoff run signoff/tma_drift.toml``
     - ``make sweep`` at tt, code 7: 11.88, 12.00, 11.95, 11.79 and 11.49 dB
       at -40, 0, 27, 55 and 85 C. Ripple at opposing resistor corners is
       open (section 4, S1).
   * - R2
     - All tier-1 current through Ri leaves the tier-1 cascode in triode
       when hot at 1.14 V with rsil wcs.
     - high
     - The tier-1 current comes from VDD through an 80 nH feed choke beside
       Ri.
     - function at every corner prints ``interstage_v`` and
       ``headroom_mv``; the crossings
     - Interstage (mid2) 1.047 V at tt and 1.005 V at ss_cold. Headroom
       125, 46 and 182 mV at tt, ss_cold and ff_hot. Crossings not run yet.
   * - R3
     - An output taper designed for 33 ohm meets the 50 ohm port with a
       reflection on a line open at its far end; S22 peaks near -6 dB.
     - high
     - Taper of 100 then 50 ohm for the 50 ohm port, rppd drain shunts of
       about 180 ohm, no absorber at the output node.
     - sparam at every corner prints ``s22_max_db`` and ``s22_peak_ghz``
     - S22 peak -11.1 dB at 1.6 GHz (tt), -10.1 dB (ss_cold), -12.5 dB
       (ff_hot).
   * - R4
     - Ripple of 4.2 dB at typical from a full end coil, unequal phase per
       section and a shunt-loss coil model.
     - high
     - Half-section ends, series-loss coils with Q = 10 at 4 GHz, line
       values tuned for flat gain at 27, -40 and 85 C.
     - lines at tt (``make review``); sparam ripple
     - Ripple 0.50 dB at tt. Section 3.1.
   * - R5
     - Noise figure over 7 dB at ff_hot from the tier-1 drain noise and
       gate-resistor noise.
     - high
     - Tier-1 gates DC-coupled through Rg, tier 1 at 40 mS, tier-2 gate
       resistors of 162 kohm rhigh, kc of 0.96.
     - noise at every corner, with each source's share
     - 5.49, 4.90 and 5.95 dB at tt, ss_cold and ff_hot. Section 3.2.
   * - R6
     - A linear 4-bit DAC gives steps of up to 2.5 dB and cannot add 3 dB
       above code 8.
     - medium
     - A base leg of 26 LSB plus legs of 8, 4, 2 and 1 LSB.
     - codes at tt, ss_cold and ff_hot (``make review``)
     - Range 3.70 dB, largest step 0.35 dB at tt. Section 3.3.
   * - R7
     - A vcas replica does not fit at ss, -40 C and 1.14 V, so the CS
       device leaves saturation.
     - medium
     - vcas is VDD through an rppd and cmim filter, decoupled at the top
       level as well, so the CS devices get all the headroom there is.
     - margins at ss_cold, tt and ff_hot (``make review``)
     - Least margin in the cells 85.6 mV at ss_cold. The replica cascodes
       of bias_gen leave saturation at ff_hot. Section 3.4.
   * - R8
     - The gain equation counted the coupling divider once although both
       tiers were AC-coupled.
     - medium
     - Tier 1 is DC-coupled, so kc enters once.
     - lines at tt (``make review``)
     - Equation 12.76 dB against 11.95 dB simulated. Section 3.5.
   * - R9
     - The function transient at a fixed 8 ps step takes 400,000 points and
       minutes a corner.
     - medium
     - The tone starts after the bias has settled, and the step before it
       is left to the error control.
     - CPU time of each bench in ``doc/benches.rst``
     - function 20 to 21 s a corner with about 10,800 accepted points; the
       whole ``signoff run`` 23 s of wall time on 8 cores.
   * - R10
     - A floating en or trim pin half-turns a DAC leg and draws crowbar
       current.
     - low
     - en has a weak pull-down, an nmos of 0.15 by 20 um. en and trim must
       be driven.
     - startup releases the en driver and prints ``float_ua``
     - 0.06 uA at tt, 0.08 uA at ss_cold, 1.37 uA at ff_hot.

3. Runs behind the serious findings
===================================

3.1 Line loss and phase (R4)
----------------------------

The table gives S21 after trim at tt with the coil model of Q = 10 at 4 GHz and
with lossless coils, from lines at tt.

.. list-table::
   :header-rows: 1

   * - Frequency
     - Q = 10 coils
     - Lossless coils
   * - 0.5 GHz
     - 11.75 dB
     - 11.65 dB
   * - 4 GHz
     - 11.95 dB
     - 11.96 dB
   * - 8 GHz
     - 12.12 dB
     - 12.65 dB

The coil loss costs 0.53 dB at 8 GHz and nothing at 4 GHz, so the tuned lines
carry a small rise toward 8 GHz that the loss takes back. The phase lag of each
section at 4 GHz, from the same run, is listed below. On the interstage and
output lines the drains feed the nodes, so these are lags of the summed waves.

.. list-table::
   :header-rows: 1

   * - Line
     - Sections and lag at 4 GHz
   * - input
     - input to g1a 7.4, g1a to tap 19.0, tap to g1b 21.0, g1b to end 8.9
       degrees
   * - interstage
     - mid1 to tap 23.8, tap to mid2 14.5, mid2 to feed 6.1 degrees
   * - output
     - out1 to out2 16.8, out2 to output 17.3 degrees

3.2 Noise contributions (R5)
----------------------------

The table gives each group's share of the output noise at tt, from noise at tt
(NF averaged over 0.5 to 8 GHz 5.49 dB). The shares at ff_hot are within
4 points of these.

.. list-table::
   :header-rows: 1

   * - Group
     - 1 GHz
     - 4 GHz
     - 8 GHz
   * - source
     - 27.4 %
     - 27.7 %
     - 32.0 %
   * - Rg
     - 30.3 %
     - 29.3 %
     - 19.2 %
   * - Ri
     - 6.7 %
     - 5.9 %
     - 1.0 %
   * - tier-1 cells
     - 28.2 %
     - 29.2 %
     - 37.2 %
   * - tier-2 cells
     - 3.6 %
     - 4.0 %
     - 4.4 %
   * - coils and chokes
     - 1.1 %
     - 1.2 %
     - 2.2 %
   * - rppd shunts
     - 2.6 %
     - 2.7 %
     - 4.1 %
   * - bias_gen and other
     - 0.3 %
     - 0.1 %
     - 0.0 %

The poly resistors of the kit do make noise in ``.noise``: Rg, which is rsil and
rppd, carries 30 percent at 1 GHz, and the rppd shunts carry 2.6 percent.

3.3 Trim (R6)
-------------

The table gives the trim table of codes at each corner, taken at the corner's
process with 1.2 V and 27 C.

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
     - 9.85 dB
     - 12.19 dB
     - 13.54 dB
     - 0.351 dB
     - 3.70 dB
     - 7 (11.95 dB)
   * - ss_cold
     - 8.59 dB
     - 10.92 dB
     - 12.30 dB
     - 0.348 dB
     - 3.71 dB
     - 13 (11.96 dB)
   * - ff_hot
     - 11.35 dB
     - 13.53 dB
     - 14.68 dB
     - 0.332 dB
     - 3.33 dB
     - 2 (12.00 dB)

Every step is positive and the largest is the one from code 0 to code 1. The
steps fall to 0.16 dB at code 15. ss_cold uses code 13 and keeps two codes
(0.34 dB) above it.

3.4 Device margins (R7)
-----------------------

margins prints Vds - Vdsat (PSP ``vds`` and ``vdss``) of every MOS device at the
corner's trim code. The table gives the devices that set the least margin.
Switches, inverters, the start-up devices and the legs of trim bits that are 0
are left out of the least margin, by name, in the bench.

.. list-table::
   :header-rows: 1

   * - Corner (code)
     - Tier-1 CS
     - Tier-2 CS
     - Cascodes of the cells
     - Multiplier MN2
     - Replica CS
     - Replica cascode
   * - ss_cold (13)
     - 85.6 mV
     - 89.9 mV
     - 419 mV or more
     - 189 mV
     - 78.6 mV
     - 256 mV
   * - tt (7)
     - 165.5 mV
     - 171.9 mV
     - 321 mV or more
     - 150 mV
     - 148.3 mV
     - 58.7 mV
   * - ff_hot (2)
     - 231.5 mV
     - 240.9 mV
     - 214 mV or more
     - 80.3 mV
     - 185.8 mV
     - -123.7 mV

The least margin over the bias-carrying devices is 78.6 mV at ss_cold (replica
CS), 58.7 mV at tt (replica cascode) and -123.7 mV at ff_hot (replica cascode).
The margins are from an operating point. The function bench, which takes the
least margin of the cells over the tone, reads 46 mV at ss_cold, because the
tone moves the tier-2 CS gate.

At ff_hot the replica cascodes in bias_gen leave saturation. The replica CS gate
is tied to the top of its stack, so the cascode drain sits one CS gate voltage
above ground, and the cascode gate at VDD then needs more than the 0.6 V that
the CS gate voltage is at ff and 85 C. The replica CS still works as a current
reference, at a Vds some 45 mV below that of the cells' CS. The headroom row,
which covers the cells, is met at every corner.

3.5 Gain equation (R8)
----------------------

lines evaluates S21 = (2 gm1 Zi kl) kc (2 gm2 Zout kl) at the operating point
of tt, code 7. gm1 (39.8 mS) and gm2 (19.9 mS) are the PSP gm of the CS devices,
Zout (30.9 ohm) is 50 ohm in parallel with the two drain shunts, kc (0.961) is
Cc against the tier-2 gate capacitance, and kl is taken a line from the coil
model (0.978, 0.968 and 0.975). Zi is taken as 50 ohm. The equation gives
12.76 dB against 11.95 dB simulated, 0.81 dB high. The damping resistor Rd at
mid1, which the equation leaves out, lowers the interstage impedance that the
tier-1 currents see. The equation serves for sizing, and the benches for the
figures.

4. Second reading of the plan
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
     - Held for the plan: with rsil-only terminations a scratch run gave
       5.3 and 3.2 dB of ripple at -40 and 85 C. Rg and Ri are now rsil in
       series with rppd, Rd damps the open end of the interstage line, and
       the bias resistor holds 70 percent rsil. With the opposing resistor
       corners each termination still moves 17 to 19 percent, and 1.5 dB
       there would need a rsil share of about 10 percent.
     - ``signoff/tma_drift.toml``, rows ``ripple_drift`` and
       ``gain_4g_drift`` at tt_cold, tt_hot, tt_cold_rbcs and tt_hot_rwcs
     - Nominal resistors: ripple 1.35 and 1.06 dB at -40 and 85 C, met.
       Opposing corners: 2.61 dB at tt_cold_rbcs and 2.26 dB at
       tt_hot_rwcs, open and on the pending list.
   * - S2
     - The whole-amplifier rows could pass on schematics although the
       specification binds them on extracted transistors.
     - Held, and not built yet. The benches take the cells from
       ``$SIGNOFF_NETLIST`` and the top level instantiates them by name, so
       the extracted cells are meant to replace the schematic ones once a
       cell's layout key is set. That has not been run, because no cell is
       drawn. Until then signoff prints 'simulated from the SPICE netlist,
       with no layout extracted' for every cell, and every figure reads
       'on the schematic'.
     - every ``signoff run``
     - No cell is drawn; the binding rows stand on the pending list under
       ``extracted_rows``.
   * - S3
     - The enable start-up row passes when the bias generator never starts,
       because the final current is then the leakage.
     - Held for a bench that only times the settling. The startup bench
       finds the conducting operating point with a ``.nodeset`` in the same
       deck, and prints no settle time unless it carries 5 mA or more and
       the currents after the ramp and after the enable cycle are each
       within 5 percent of it.
     - startup at every corner; planted fault ``startup_gate`` (the
       start-up pull-up on en instead of en_b)
     - Final currents 20.2, 15.0 and 28.2 mA at tt, ss_cold and ff_hot,
       equal after the ramp and after enable. The planted fault gives
       3.7 mA after the ramp and 0.05 uA after enable, and the start-up
       rows fail.
   * - S4
     - Retrimming each mismatch sample removes the gain error that the row
       should measure.
     - Held for the plan. The trim procedure always runs on the header
       without its mismatch sections, so every sample keeps the code of
       the typical circuit.
     - sparam, rows ``gain_4g_mismatch`` and ``ripple_mismatch``; Tcl test
       of the header rewrite
     - Code 7 in every sample; gain at 4 GHz 11.71 to 12.16 dB over the ten
       samples.
