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
     - The bias resistor is 88 percent rsil and 12 percent rppd, which
       holds the gain at 4 GHz within 0.5 dB. Rg and Ri are 26 percent rsil
       in series with rppd, and the lines were tuned over temperature and
       the resistor corners together (S1).
     - sparam at ss_cold and ff_hot in ``signoff run``; ``make sweep``;
       ``signoff run signoff/tma_drift.toml``
     - ``make sweep`` at tt, code 6: 11.74, 11.91, 11.90, 11.78 and 11.55 dB
       at -40, 0, 27, 55 and 85 C, ripple 0.61, 0.58, 0.52, 0.50 and
       0.50 dB.
   * - R2
     - All tier-1 current through Ri leaves the tier-1 cascode in triode
       when hot at 1.14 V with rsil wcs.
     - high
     - The tier-1 current comes from VDD through an 80 nH feed choke beside
       Ri.
     - function at every corner prints ``interstage_v`` and
       ``headroom_mv``; the crossings
     - Interstage (mid2) 1.055 V at tt and 1.008 V at ss_cold. Headroom
       128, 42 and 176 mV at tt, ss_cold and ff_hot. Crossings not run yet.
   * - R3
     - An output taper designed for 33 ohm meets the 50 ohm port with a
       reflection on a line open at its far end; S22 peaks near -6 dB.
     - high
     - Taper of 100 then 50 ohm for the 50 ohm port, drain shunts of
       248 ohm (rsil, out1) and 127 ohm (rppd, out2), no absorber at the
       output node, and a damped VDD decoupling bank.
     - sparam at every corner prints ``s22_max_db`` and ``s22_peak_ghz``
     - S22 peak -12.2 dB at 1.55 GHz (tt), -11.9 dB (ss_cold), -13.2 dB
       (ff_hot).
   * - R4
     - Ripple of 4.2 dB at typical from a full end coil, unequal phase per
       section and a shunt-loss coil model.
     - high
     - Half-section ends, series-loss coils with Q = 10 at 4 GHz, line
       values tuned over temperature and the resistor corners.
     - lines at tt (``make review``); sparam ripple
     - Ripple 0.52 dB at tt. Section 3.1.
   * - R5
     - Noise figure over 7 dB at ff_hot from the tier-1 drain noise and
       gate-resistor noise.
     - high
     - Tier-1 gates DC-coupled through Rg, tier 1 at 40 mS, tier-2 gate
       resistors of 162 kohm rhigh, kc of 0.96.
     - noise at every corner, with each source's share
     - 4.91, 4.25 and 5.43 dB at tt, ss_cold and ff_hot. Section 3.2.
   * - R6
     - A linear 4-bit DAC gives steps of up to 2.5 dB and cannot add 3 dB
       above code 8.
     - medium
     - A base leg of 26 LSB plus legs of 8, 4, 2 and 1 LSB.
     - codes at tt, ss_cold and ff_hot (``make review``)
     - Range 3.69 dB, largest step 0.35 dB at tt. Section 3.3.
   * - R7
     - A vcas replica does not fit at ss, -40 C and 1.14 V, so the CS
       device leaves saturation.
     - medium
     - vcas is VDD through an rppd and cmim filter, decoupled at the top
       level as well, so the CS devices get all the headroom there is.
     - margins at ss_cold, tt and ff_hot (``make review``)
     - Least margin in the cells 83.6 mV at ss_cold. The replica cascodes
       of bias_gen leave saturation at ff_hot. Section 3.4.
   * - R8
     - The gain equation counted the coupling divider once although both
       tiers were AC-coupled.
     - medium
     - Tier 1 is DC-coupled, so kc enters once.
     - lines at tt (``make review``)
     - Equation 12.15 dB against 11.90 dB simulated. Section 3.5.
   * - R9
     - The function transient at a fixed 8 ps step takes 400,000 points and
       minutes a corner.
     - medium
     - The tone starts after the bias has settled, and the step before it
       is left to the error control.
     - CPU time of each bench in ``doc/benches.rst``
     - function 24 to 28 s a corner with about 10,900 accepted points; the
       whole ``signoff run`` 28 s of wall time on 8 cores.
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
     - 11.44 dB
     - 11.50 dB
   * - 4 GHz
     - 11.90 dB
     - 12.09 dB
   * - 8 GHz
     - 11.72 dB
     - 12.34 dB

The coil loss costs 0.62 dB at 8 GHz and 0.19 dB at 4 GHz. The phase lag of each
section at 4 GHz, from the same run, is listed below. On the interstage and
output lines the drains feed the nodes, so these are lags of the summed waves.

.. list-table::
   :header-rows: 1

   * - Line
     - Sections and lag at 4 GHz
   * - input
     - input to g1a 9.1, g1a to tap 17.9, tap to g1b 14.5, g1b to end 8.7
       degrees
   * - interstage
     - mid1 to tap 28.1, tap to mid2 12.6, mid2 to feed 5.2 degrees
   * - output
     - out1 to out2 23.6, out2 to output 20.1 degrees

The lines were tuned for flat gain over the corners rather than for equal phase
per section, so the sections differ by more than the plan's equal-phase rule
would give.

3.2 Noise contributions (R5)
----------------------------

The table gives each group's share of the output noise at tt, from noise at tt
(NF averaged over 0.5 to 8 GHz 4.91 dB). The shares at ff_hot are within 5
points of these.

.. list-table::
   :header-rows: 1

   * - Group
     - 1 GHz
     - 4 GHz
     - 8 GHz
   * - source
     - 30.4 %
     - 31.3 %
     - 38.0 %
   * - Rg
     - 28.3 %
     - 26.9 %
     - 10.3 %
   * - Ri
     - 6.5 %
     - 5.4 %
     - 2.6 %
   * - tier-1 cells
     - 26.2 %
     - 27.2 %
     - 35.6 %
   * - tier-2 cells
     - 4.0 %
     - 4.4 %
     - 6.0 %
   * - coils and chokes
     - 1.2 %
     - 1.3 %
     - 2.3 %
   * - shunts and damping
     - 3.2 %
     - 3.5 %
     - 5.2 %
   * - bias_gen and other
     - 0.2 %
     - 0.1 %
     - 0.0 %

The poly resistors of the kit do make noise in ``.noise``: Rg, which is rsil and
rppd, carries 28 percent at 1 GHz, and the shunts and damping resistors carry
3.2 percent.

3.3 Trim (R6)
-------------

The table gives the trim table of codes at each corner, taken at the corner's
process with 1.2 V and 27 C, from codes at each corner.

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
     - 10.05 dB
     - 12.40 dB
     - 13.75 dB
     - 0.351 dB
     - 3.69 dB
     - 6 (11.90 dB)
   * - ss_cold
     - 8.96 dB
     - 11.31 dB
     - 12.70 dB
     - 0.349 dB
     - 3.73 dB
     - 11 (11.97 dB)
   * - ff_hot
     - 11.37 dB
     - 13.51 dB
     - 14.63 dB
     - 0.329 dB
     - 3.26 dB
     - 2 (12.01 dB)

Every step is positive and the largest is the one from code 0 to code 1. The
steps fall below 0.2 dB toward code 15. ss_cold uses code 11 and keeps four codes
above it.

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
   * - ss_cold (11)
     - 83.6 mV
     - 88.0 mV
     - 416 mV or more
     - 175 mV
     - 76.8 mV
     - 258 mV
   * - tt (6)
     - 171.4 mV
     - 177.6 mV
     - 321 mV or more
     - 149 mV
     - 153.7 mV
     - 53.3 mV
   * - ff_hot (2)
     - 238.6 mV
     - 247.8 mV
     - 214 mV or more
     - 92.3 mV
     - 191.0 mV
     - -129.5 mV

The least margin over the bias-carrying devices is 76.8 mV at ss_cold (replica
CS), 53.3 mV at tt (replica cascode) and -129.5 mV at ff_hot (replica cascode).
The margins are from an operating point. The function bench, which takes the
least margin of the cells over the tone, reads 42 mV at ss_cold, because the
tone moves the tier-2 CS gate.

At ff_hot the replica cascodes in bias_gen leave saturation (replica_cascode_ff_hot.md). The replica CS gate
is tied to the top of its stack, so the cascode drain sits one CS gate voltage
above ground, and with its gate at VDD the cascode would need a higher drain
than the CS gate voltage gives at ff and 85 C. The replica CS still serves as the
current reference, with a margin of 191 mV against 239 mV in the cells' CS. The
headroom row, which covers the cells, is met at every corner.

3.5 Gain equation (R8)
----------------------

lines evaluates S21 = (2 gm1 Zi kl) kc (2 gm2 Zout kl) at the operating point
of tt, code 6. gm1 (39.2 mS) and gm2 (19.7 mS) are the PSP gm of the CS devices,
Zout (30.1 ohm) is 50 ohm in parallel with the two drain shunts, kc (0.961) is
Cc against the tier-2 gate capacitance, and kl is taken a line from the coil
model (0.977, 0.959 and 0.970). Zi is taken as 50 ohm. The equation gives
12.15 dB against 11.90 dB simulated, 0.25 dB high. The damping resistor Rd at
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
     - Held. With rsil-only terminations a scratch run gave 5.3 and 3.2 dB
       of ripple at -40 and 85 C, and a first fix with rsil and rppd in
       series still gave 2.61 and 2.26 dB at the opposing resistor corners
       and 1.66 dB with the resistor corner alone at 27 C. Rg and Ri are
       now 26 percent rsil, Rd and the out1 shunt are rsil so that they
       oppose the tilt, the lines were tuned over all these corners
       together, and the bias resistor holds 88 percent rsil.
     - ``signoff/tma_drift.toml``, rows ``ripple_drift`` and
       ``gain_4g_drift`` at tt, tt_cold, tt_hot, tt_cold_rbcs,
       tt_hot_rwcs, tt_rbcs and tt_rwcs
     - Ripple 1.20 dB or less at every one of these corners (worst at
       tt_hot_rwcs), gain at 4 GHz 11.55 to 12.05 dB. Met.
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
     - Final currents 20.3, 16.0 and 27.4 mA at tt, ss_cold and ff_hot,
       equal after the ramp and after enable. Under the planted fault the
       current is 3.7 mA after the ramp and 0.05 uA after enable at tt, and
       the start-up rows fail in ``signoff run``.
   * - S4
     - Retrimming each mismatch sample removes the gain error that the row
       should measure.
     - Held for the plan. The trim procedure always runs on the header
       without its mismatch sections, so every sample keeps the code of
       the typical circuit.
     - sparam, rows ``gain_4g_mismatch`` and ``ripple_mismatch``; Tcl test
       of the header rewrite
     - Code 6 in every sample; gain at 4 GHz 11.69 to 12.13 dB over the ten
       samples.

5. Changes from the plan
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
     - rsil_drift_tilt.md, ripple_resistor_corners.md
   * - open interstage end with no absorber
     - an rsil damping resistor Rd of about 350 ohm at mid1
     - rsil_drift_tilt.md, ripple_resistor_corners.md
   * - rppd drain shunts of about 200 ohm
     - 248 ohm rsil at out1 and 127 ohm rppd at out2
     - ripple_resistor_corners.md
   * - one interstage node for a tier-1 drain and a tier-2 gate
     - the tier-2a gate on its own node (tap), with a matching extra node
       on the input line
     - interstage_node_overfill.md
   * - 40 pF VDD decoupling
     - 44 pF plus 220 pF behind about 7 ohm of rppd, and 44 pF on vcas
     - vdd_feed_resonance.md
   * - bias generator of 1 mA or less, multiplier device a cell finger
     - 2.2 mA, multiplier devices of 4 um length with K = 8 and replicas of
       eight fingers, for matching and supply rejection; the cells follow
       the multiplier current, and the rsil share of its resistor (88
       percent) sets the temperature behaviour
     - bias_current_budget.md, bias_mismatch.md, bias_rsil_share.md
   * - base leg of about 10 LSB
     - 26 LSB, for steps of 0.35 dB or less
     - bias_trim_step.md
