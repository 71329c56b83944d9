======================
TMA2X2 design review
======================

1. Risks of the design
======================

TMA2X2 was reviewed at five points, each time by reviewers who had no part in
the work under review: the plan before any design (R1 to R10, and a second
reading, S1 to S4), the first stage of the design run over the whole range
(F1 to F7), the first release (G1 to G9), the plan of the second release (H1 to
H6) and the proposal for buildable feeds and returns (P1 to P7). Drawing the
whole core raised risks of its own (D1 to D6), found by its DRC, LVS and
extraction runs rather than by a reviewer. This document
lists every risk that they found, what the design does about it, the run or
test that covers it and its status in this release. How each fix was found is
in the notes on design failures in ``doc/failures/``.

Every figure comes from ngspice with all three leaf cells (gain_cell_t1,
gain_cell_t2 and bias_gen) simulated from the netlists extracted from their
Magic layouts, the coils with their capacitance to substrate, the feed pins
with their pads, bond wires and external chokes, and the estimated resistance,
inductance and capacitance of the wires between the cells. None comes from the
behavioural model unless the text says so. The circuits of this release are
those of revision 1c83adc, and the table gives the runs that the figures come
from.

.. list-table::
   :header-rows: 1
   :widths: 16 54 30

   * - Run
     - Command
     - Revision
   * - tt runs
     - ``signoff sim signoff/tma.toml BENCH --corner tt --samples 0`` for the
       function, sparam, noise, startup, power, margins and lines benches,
       and the codes bench at tt, ss_cold and ff_hot
     - ecda392 (lines on 6140c42)
   * - corner runs
     - ``signoff sim signoff/tma.toml startup --corner ss_cold,ff_hot
       --samples 0``
     - ecda392
   * - mismatch runs
     - ``signoff sim signoff/tma.toml sparam --corner tt,ss_cold,ff_hot`` and
       ``signoff sim signoff/tma_range.toml sparam --corner
       ss_114_85_rb_cw``, ten samples each with the code of the circuit
       without mismatch held
     - ecda392
   * - crossings
     - ``make crossings`` ("TMA2X2 corner crossings"): sparam at 120
       crossings, function, noise, startup and model at the 48 at -40 and
       85 C, power at the same 48
     - 001bdc7, power on 1c857f1
   * - margins over the crossings
     - ``signoff sim build/crossings/crossings.toml margins --samples 0`` at
       the 48 crossings at -40 and 85 C
     - ecda392
   * - gate resistance
     - ``signoff sim signoff/tma.toml gate_resistance --corner tt`` and
       ``signoff sim build/crossings/crossings.toml gate_resistance --corner
       ss_114_85_rb_cw``, each with ``--samples 0``
     - 49cda8b
   * - eye
     - ``signoff sim signoff/tma.toml eye --corner tt`` in ``make datasheet``
     - dc1bbc8
   * - sweep
     - ``make sweep`` (sparam at tt from -40 to 85 C at the code trimmed at
       27 C)
     - ecda392
   * - model
     - ``make cards`` (the model bench at tt, ss_cold and ff_hot), and
       ``signoff sim signoff/tma.toml twotone --corner tt`` for the
       transistors' compression
     - 1fbcaa2
   * - drawn core
     - ``signoff run signoff/tma_core.toml --release`` and ``signoff sim
       signoff/tma_core.toml tma_core --corner tt,ss_cold,ff_hot --at
       temp=-40,85``, the drawn core alone
     - 66ddb28
   * - core scratch run
     - the core extracted by ``signoff extract signoff/tma_core.toml
       tma_core`` in a scratch top level with the coils and the branch
       inductances, run by the sparam deck of the tt run at code 10 (not
       kept in the repository)
     - c510f9a

The sign-off corners ss_cold and ff_hot are the crossings ss_114_m40_rw_cw and
ff_126_85_rb_cb, so the crossings give their figures as well. The weakest
crossing is ss_114_85_rb_cw (ss, 1.14 V, 85 C, res bcs, cap wcs), where the
gain at 4 GHz, the tone gain, the headroom and the noise figure are all at
their worst. Revisions after 1c83adc changed benches, scripts and documents,
never a circuit. The drawn core of revision 66ddb28 is signed off alone, and
no amplifier bench uses it yet.

2. Open risks
=============

The table lists the risks that this release leaves open. Every locked row is
met at the three sign-off corners and at every crossing where its bench ran.
One figure outside the signed-off benches misses a locked limit: with the
drawn gate resistance in the cells the tone gain at ss_114_85_rb_cw is
10.99 dB (N2), and ``signoff/pending`` lists it as a row of the project's own.
The aims of H1 and G5 are the project's, not rows of the specification, so
``signoff/pending`` does not list them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 40 20

   * - #
     - Risk
     - Status in this release
     - Next step
   * - H1
     - A cascade of two matrices on one code doubles each matrix's drift at
       a held code.
     - Aims not reached (section 3.1): spread up to 1.79 dB against 1.2 dB,
       gain at 4 GHz 11.08 to 12.87 dB against 11.3 to 12.7 dB, supply
       change up to +1.09 dB against 0.3 dB, worst ripple of each process
       and passive corner 1.08 to 1.48 dB against 1.0 dB (crossings).
     - more CS drain headroom at ss, with the lines retuned
   * - G5
     - The band edges sag below the gain at 4 GHz at the slow corners.
     - Aim of 11 dB not reached: least S21 from 0.5 to 8 GHz 10.35 dB, at
       0.5 GHz at ss, 1.14 V, 85 C, res and cap bcs (crossings).
     - with H1
   * - N1
     - The trim runs out of range with res and cap wcs.
     - The codes bench at ss_cold gives 12.24 dB at code 15 against the
       target of 12.45 dB (tt runs). Code 15 is chosen at every process
       with res and cap wcs ("TMA2X2 corner crossings", section 6), so no
       code is left to raise the gain there.
     - a wider trim range or more gain per code, with H1
   * - N2
     - Thin margins at the weakest crossings, where layout will add wire
       resistance.
     - Tone gain 11.01 dB against 11 dB and headroom 12.7 mV at
       ss_114_85_rb_cw, ripple 1.478 dB against 1.5 dB at ff_126_27_rb_cb
       (crossings); replica cascode MR2C 11.0 mV over its saturation
       voltage at ff_126_85_rw_cb (margins over the crossings). With the
       drawn gate resistance in the cells, which no signed-off bench
       carries, the function bench at ss_114_85_rb_cw gives a tone gain of
       10.99 dB, under the floor (F3, section 4.6). That miss stands in
       ``signoff/pending``. The bench's Gear integration reads the tone
       about 0.03 dB low ("TMA2X2 benches", section 2), which is of the
       same size as these margins.
     - more gain at ss, 1.14 V, 85 C (with H1); the drawn core with
       extracted resistance (G2, H5)
   * - H5
     - Magic extracts no inductance, and the wires between the cells are
       estimates.
     - Open. The core is drawn, and each branch into it has a pin of its
       own so that its inductance can stand in the top level ("TMA2X2 core
       floorplan", section 4.1), but the amplifier's benches still carry
       the estimates (D3).
     - with D3
   * - D1
     - Magic's resistance extraction of the core is too large to simulate.
     - 106,531 resistors, most in the nMOS decoupling, and five minutes for
       one operating point (``signoff sim signoff/tma_core.toml tma_core``
       with ``parasitics = "rc"``, on the working tree before revision
       578c143). The core is extracted with
       capacitance only. The 9.24 ohm between Rg's bank and the vb1 bank is
       a drawn rppd, so the extraction keeps it, but the resistance of the
       other wires is lost (``signoff/pending``, core_wire_resistance).
     - each branch's drawn wire as a series R and L at its pin in the top
       level. Scratch runs
       at tt on the estimates (revision 578c143, sparam deck of the tt run)
       bound the rest: with the wire resistance of every in-core wire but
       the vb1 route set to 1 mohm, S21 at 8 GHz rose 0.030 dB and the
       ripple 0.091 dB; the vcas route's 39 ohm alone moved S21 by
       0.004 dB at most
   * - D3
     - The amplifier's benches do not use the drawn core.
     - In the core scratch run S21 at 0.5, 4 and 8 GHz was 12.20, 12.23 and
       13.24 dB, ripple 1.49 dB, against 12.27, 12.50, 12.78 and 0.76 dB
       with the estimates (``signoff/pending``, core_in_amplifier).
     - retune the lines on the extracted core, then every locked row and
       ``make crossings`` on it (core_crossings)
   * - H2
     - A shared vb1 closes a loop through the first matrix of a cascade.
     - Not started: no cascade exists in this release.
     - bias nets of each matrix through resistors of their own
   * - P3
     - The land and bond wire at each feed pin are part of the lines'
       tuning.
     - A shorter bond wire or a smaller land fails the ripple limit at ff,
       1.26 V, 27 C with bcs passives, in the cases that "TMA2X2
       datasheet", section 4, names. A code trimmed with a 0.5 nH bond wire
       and no land in place still fails it. The datasheet requires the
       benches' part, a bond wire of 1 nH and a land of 60 fF. No bond wire
       over 1 nH or land over 60 fF is simulated, and the external chokes'
       own resonance is not modelled.
     - a tolerance on the bond wire and land, from a sweep of both at the
       crossings

3. Risks and their status
=========================

Each table covers one area of the design. The last column gives the status
and the figures of this release, with the run of section 1 that gave them.

3.1 Gain over the range and at a held code
------------------------------------------

The table lists the risks to the gain and its flatness over process, supply,
temperature and the passive corners.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 26 16 24

   * - #
     - Risk
     - Severity
     - Design answer
     - Covered by
     - Status
   * - R1
     - The rsil terminations move -21 and +18 percent at -40 and 85 C with
       the code held from 27 C, so the gain at 4 GHz drifts by about 1 dB
       and at 0.5 GHz by 2 to 3 dB.
     - high
     - The bias resistor is 85 percent rsil. Rg and Ri are about 26 percent
       rsil in series with rppd, Rd and the out1 shunt are rsil so that
       they oppose the tilt, and the lines were tuned over temperature and
       the resistor and capacitor corners together.
     - sparam at ss_cold and ff_hot in ``make check``;
       ``signoff/tma_range.toml``; ``make sweep``; ``make crossings``
     - Closed for the rows. Sweep at tt, code 10: 12.35, 12.54,
       12.50, 12.32 and 11.96 dB at -40, 0, 27, 55 and 85 C, ripple 0.54 to
       0.91 dB (sweep). Over the crossings 11.08 to 12.87 dB.
   * - S1
     - rsil drift tilts the gain beyond the ripple limit at -40 and 85 C,
       and the sign-off corners hide it by pairing high resistance with
       cold.
     - high
     - As R1. ``signoff/tma_range.toml`` pairs each temperature end with
       both resistor corners.
     - rows ``gain_4g_range`` and ``ripple_range`` at the seven 1.2 V
       corners of ``signoff/tma_range.toml`` and the crossings kept there
     - Closed. Worst ripple over the crossings 1.478 dB (ff_126_27_rb_cb).
   * - F1
     - The gain held at the sign-off corners but not over the range, because
       bias_gen and the cells left saturation at ss, 1.14 V, 85 C and the
       gain moved 7.6 dB/V with the supply.
     - high
     - bias_gen in moderate inversion with gate-switched DAC legs, supply
       feed-forward, a start-up detector and a vcas clamp. Wider cascodes
       in the cells. Trim target above the centre of the window.
     - ``make crossings``; the crossings that once missed a row are
       corners of ``signoff/tma_range.toml``
     - Closed. Every locked row met at every crossing where its bench ran
       (crossings).
   * - G3
     - The gain peaks between -40 and 85 C: 13.02 dB at ss, 1.26 V, 0 C,
       res and cap bcs in the first release, where the crossings looked
       only at the range ends.
     - high
     - sparam at -40, 0, 27, 55 and 85 C in ``make crossings``. The trim
       target of 12.45 dB keeps ss with res bcs inside 11 to 13 dB. Both
       points at 0 C are corners of ``signoff/tma_range.toml``.
     - ``signoff/tma_range.toml`` in CI; ``make crossings``
     - Closed. 12.80 dB at ss_126_0_rb_cb and 12.87 dB at ss_126_0_rb_cw
       (crossings).
   * - H1
     - A cascade on one code doubles the drift of each matrix in dB.
     - high
     - Aims for the single matrix at a held code: spread 1.2 dB or less
       inside 11.3 to 12.7 dB, supply change 0.3 dB or less, ripple 1.0 dB
       or less. ``make crossings`` prints them for each process and passive
       corner.
     - crossings, section 6
     - Open, section 2. At ss the vcas clamp is open and vcas follows the
       supply, so the CS drain moves near the edge of saturation (note
       "Gain moving with the supply", section 5). Two scratch changes of
       bias_gen did not reach 0.3 dB at ss and are not in this release.
   * - G5
     - In-band gain bounded only at 4 GHz.
     - medium
     - sparam prints ``gain_min_db`` and ``gain_max_db`` from 0.5 to 8 GHz.
     - crossings, section 6
     - Open, section 2. Least 10.35 dB.
   * - R4
     - Ripple of 4.2 dB from a full end coil, unequal section phase and a
       shunt-loss coil model.
     - high
     - Half-section ends, series-loss coils with Q = 10 at 4 GHz, lines
       tuned with the extracted cells over the corners.
     - sparam ripple; lines at tt (``make review``, section 4.1)
     - Closed. Ripple 0.757 dB at tt (tt runs), 0.982 dB at ss_cold,
       1.437 dB at ff_hot, 1.478 dB at worst (crossings).
   * - H6
     - The coils overfill their nodes (23 to 42 fF of Lo1 on out1, where
       2.4 fF of padding was left).
     - low
     - Every node counts its coils' capacitance, and the lines were retuned
       with coils, wires, pads and plates in.
     - sparam at every corner and crossing
     - Closed. As R4.
   * - P4
     - Five nodes overfilled; a lower cut-off costs 0.5 to 0.9 dB at 8 GHz
       and takes the ripple to 1.8 to 2.2 dB.
     - high
     - Lines retuned by least squares over seven corners with coil, pad,
       termination and bank values free.
     - sparam at the crossings
     - Closed, with 0.022 dB of ripple margin at ff_126_27_rb_cb
       (crossings).
   * - F2
     - Held-code mismatch ran at tt only.
     - high
     - Held-code mismatch rows at the crossing with the lowest gain.
     - rows ``gain_4g_mismatch_range`` and ``ripple_mismatch_range`` at
       ss_114_85_rb_cw in ``signoff/tma_range.toml``
     - Closed. Ten samples at ss_114_85_rb_cw give 11.01 to 11.11 dB and
       0.988 to 1.097 dB of ripple (mismatch runs).
   * - S4
     - Retrimming each mismatch sample hides the gain error that the row
       should measure.
     - medium
     - The trim runs on the header without its mismatch sections, so every
       sample keeps the code of the circuit without mismatch.
     - rows ``gain_4g_mismatch`` and ``ripple_mismatch``; Tcl test of the
       header rewrite
     - Closed. Every sample keeps the code of its corner: 12.29 to
       12.53 dB at tt (code 10), 11.60 to 11.84 dB at ss_cold (code 15),
       12.03 to 12.24 dB at ff_hot (code 5) and 11.01 to 11.11 dB at
       ss_114_85_rb_cw (code 9), mismatch runs.

3.2 Match and stability
-----------------------

The table lists the risks to S11, S22 and stability.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 26 16 24

   * - #
     - Risk
     - Severity
     - Design answer
     - Covered by
     - Status
   * - R3
     - An output taper for 33 ohm meets the 50 ohm port with a reflection
       on a line open at its far end; S22 peaks near -6 dB.
     - high
     - Taper of 100 then 50 ohm, drain shunts of about 220 ohm (rsil, out1)
       and 60 ohm (rppd, out2), damped local decoupling.
     - sparam ``s22_max_db`` and ``s22_peak_ghz`` at every corner
     - Closed. S22 -14.12 dB at tt, peak at 1 GHz (tt runs), -11.66 dB at
       ss_cold, -15.21 dB at ff_hot, -10.61 dB at worst (tt_114_m40_rb_cw,
       crossings).
   * - P2
     - The output node with the C_out plate and the feed_out pad holds 310
       to 380 fF, which a 0.3 nH half coil cannot match; S22 at 8 GHz
       -7.4 to -6.4 dB.
     - high
     - The plate loads a node of its own between Lo3 (983 pH) and the port
       coil (772 pH), and the feed_out pad stays on the output node.
     - sparam S22 at every corner and crossing
     - Closed. As R3.
   * - P6
     - The coil from the input plate node to g1a stays a half coil, so S11
       at 8 GHz reaches -13.6 to -10.4 dB.
     - medium
     - Input port coil 577 pH and the coil to g1a 1139 pH, a full section
       for the plate node.
     - sparam S11 at every corner and crossing
     - Closed. S11 -14.13 dB at tt (tt runs), -11.05 dB at worst
       (ss_126_m40_rb_cw, crossings).
   * - P1
     - A local bank of 10 pF on a tie of 0.34 nH reaches 23 ohm at 3 GHz,
       and the ripple rises by 3.3 dB with such banks behind Ri and the
       shunts.
     - high
     - Each strap carries an rsil of about sqrt(L/C), and the banks (5.1 to
       22.8 pF) were tuned with the lines (note "Local decoupling ringing
       with its strap").
     - sparam at every corner and crossing
     - Closed. The ripple and S22 figures above include the banks.
   * - G2
     - Every RF return was an ideal node. 9.2 ohm in the vb1 return moved
       S21 at 4 GHz from 12.58 to 12.95 dB, and 0.8 ohm with 0.75 nH in the
       supply return moved S22 from -12.4 to -8.5 dB.
     - high
     - Each termination and shunt returns to its own bank beside it, tied
       by a damped strap, and every RF wire carries its resistance and
       inductance ("TMA2X2 core floorplan", section 3).
     - every bench
     - Closed for the estimates. The drawn core is open (H5).
   * - K
     - Stability at the ports (Rollett K above 1 and abs(Delta) below 1
       from 0.1 to 20 GHz, rows of the specification).
     - high
     - The lines are terminated at both ends, and the cells are cascodes.
     - sparam at every corner and crossing
     - Met. K 93.3 and abs(Delta) 0.931 at tt (tt runs). Over the
       crossings K 76.2 at least and abs(Delta) 0.936 at most.

3.3 Parts that can be built
---------------------------

The table lists the risks of parts that the first release could not build.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 26 16 24

   * - #
     - Risk
     - Severity
     - Design answer
     - Covered by
     - Status
   * - G1
     - An 80 nH feed choke drawn as a TopMetal2 spiral is about 300 um
       across with 0.5 pF to substrate, which resonates near 0.8 GHz; S21
       at 4 GHz fell to 8.60 dB.
     - high
     - Both feeds are external 1 uH chokes behind feed_mid and feed_out,
       with a pad of 100 fF, a bond wire of 1 nH and a land of 60 fF in
       every bench. Every line coil carries the capacitance of its spiral
       from ``scripts/parasitics.tcl``, half at each end.
     - every bench; ``tests/parasitics.test``
     - Closed. S21 at 4 GHz 12.50 dB at tt (tt runs).
   * - H3
     - No on-chip interstage feed works: a choke that stays one to 16 GHz is
       about 3 nH, a resistive feed leaves tier 1 in triode, and an active
       feed takes the noise figure to 6.6 to 8.3 dB.
     - high
     - External chokes as G1, with 3 ohm of DC resistance.
     - function ``interstage_v`` and ``headroom_mv`` at every corner and
       crossing
     - Closed. mid2 at 1.137 V and headroom 116.3 mV at tt (tt runs). Over
       the crossings mid2 at 1.059 to 1.208 V and headroom 12.7 mV at least
       (ss_114_85_rb_cw).
   * - H4, P5
     - 20 pF port capacitors give 64 ps of group delay variation from 0.5 to
       8 GHz, and with the returns counted 45 and 35 pF give 75 ps.
     - medium
     - 60.2 pF port capacitors with 1 uH chokes. The bottom plates (463 fF)
       load nodes of their own that the port coils make part of the lines.
     - sparam ``delay_spread_ps`` and ``low_corner_mhz``
     - Closed at tt: 57.8 ps and 21.8 MHz (tt runs). Over the crossings
       44.0 to 73.7 ps, so the 60 ps aim holds at tt only.
   * - G7
     - The low-frequency end closed a data eye: a 10 Gb/s PRBS7 gave an
       opening of 0.20 of the level and 53 ps of crossing spread.
     - medium
     - The feeds and port capacitors take the low corner to about 20 MHz.
       The eye review bench measures the eye, and the datasheet's
       application section gives the line coding that a link needs.
     - eye at tt (``make review``); ``tests/eye.test``
     - Closed at tt: opening 0.78 of a 212 mV level, crossing spread
       14.9 ps (eye). Not run at other corners.
   * - P3
     - A bond wire that ends in an ideal choke makes a series LC with the
       land at the pin; 100 fF at feed_mid costs 0.9 dB at 4 GHz.
     - high
     - Every bench carries a bond wire of 1 nH and a land of 60 fF at the
       choke end, which ring at 20 GHz, and the datasheet requires that
       part.
     - every bench
     - Open, section 2. Some shorter bond wires and smaller lands fail the
       ripple limit, so the datasheet requires the benches' part.
   * - P7
     - A 3 um TopMetal2 track gives a DC-resistance Q at 4 GHz of 5.9 to
       9.9, under the Q of 10 that the coil model assumes.
     - low
     - Each track is widened in 0.5 um steps until its DC Q at 4 GHz
       reaches 15, and its capacitance is taken at that width.
     - ``tests/parasitics.test``; the datasheet's coil table
     - Closed. Tracks of 3.0 to 8.0 um.
   * - H5
     - Magic extracts no inductance, so a drawn core would lose the wire
       inductance (0.21 nH in the vb1 return lifted the gain to 13.21 dB).
     - medium
     - Every RF wire carries its inductance in the top level. Each branch
       into the drawn core has a pin of its own, and its drawn wire's
       inductance is to stand between the line node and the pin. A scratch
       run at tt without the vb1 route's 236 pH moved S21 at 4 GHz by
       +0.021 dB, and the route is drawn inside the core, so that inductance
       is left out.
     - sparam on the extracted core with the branch inductances (core
       scratch run)
     - Open, section 2 (D3).
   * - D1
     - Resistance extraction of the drawn core (106,531 resistors).
     - high
     - Capacitance only, as for the leaf cells.
     - drawn core runs
     - Open, section 2.
   * - D2
     - The kit's deck allows 174,800 um2 of MIM a chip, and the core drawn
       with the banks of section 3 of "TMA2X2 core floorplan" held
       340,718 um2 (MIM.gR).
     - high
     - vdd, the damped supply bank and vcas are decoupled by thin-oxide
       nMOS, 757 fF a unit at Q 10.8 at 8 GHz ("Drawn core over the kit's
       MIM area").
     - DRC of ``signoff/tma_core.toml``
     - Closed for the core: 164,348 um2. The amplifier's top level still
       carries the cmim banks (D3).
   * - D4
     - The supply damping rppd of the top level (20 by 0.3 um) is under the
       deck's shortest rppd.
     - medium
     - 27 by 0.5 um, 7.41 ohm against 7.40 ohm ("Supply damping rppd under
       the deck's shortest length").
     - DRC of ``signoff/tma_core.toml``
     - Closed for the core. The amplifier's top level still carries
       20 by 0.3 um (D3).
   * - D5
     - The cells and bias_gen touch the substrate, so the extraction takes
       their vss pieces for one net and attaches the port at one of them;
       with wire resistance the amplifier drew 3.4 mA where the leaf cells
       draw 21.1 mA.
     - high
     - The cells and bias_gen share one metal vss ("Cells starved of
       current in the core's resistance extraction").
     - drawn core runs; the core scratch run drew 21.1 mA, as the leaf
       cells do
     - Closed for capacitance-only extraction. With wire resistance the
       sources still sat up to 41 mV above vss (D1).
   * - D6
     - A return of the drawn core could be left open or shorted by a slip.
     - medium
     - LVS of the core, and its row on Rg's termination at the rg pin.
     - rg_bank_tie, a planted fault of ``signoff/tma_core.toml`` (Rg's bank
       drawn without its tie to vss), caught by LVS
     - Closed.

3.4 Bias, trim and headroom
---------------------------

The table lists the risks of the bias generator, the trim and the headroom of
the devices.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 26 16 24

   * - #
     - Risk
     - Severity
     - Design answer
     - Covered by
     - Status
   * - R2
     - All tier-1 current through Ri leaves the tier-1 cascode in triode
       when hot at 1.14 V with rsil wcs.
     - high
     - The tier-1 current comes from the supply through the external
       choke at feed_mid, beside Ri.
     - function ``interstage_v`` and ``headroom_mv`` at every corner and
       crossing; rows ``headroom`` and ``headroom_range``
     - Closed. As H3. Headroom 88.7 mV at ss_cold and 58.8 mV at ff_hot
       (crossings).
   * - R6
     - A linear 4-bit DAC gives steps of up to 2.5 dB and cannot add 3 dB
       above code 8.
     - medium
     - A base leg of 26 LSB and binary legs of 8, 4, 2 and 1 LSB, switched
       at their gates.
     - codes at tt, ss_cold and ff_hot (``make review``, section 4.3)
     - Closed. Range 4.10 dB, largest step 0.368 dB at tt (tt runs).
   * - N1
     - The trim runs out of range with res and cap wcs.
     - medium
     - None in this release.
     - codes at ss_cold; crossings, section 6
     - Open, section 2.
   * - R7
     - A vcas replica does not fit at ss, -40 C and 1.14 V, so the CS leaves
       saturation.
     - medium
     - vcas is the supply through an rppd and cmim filter, with a clamp to
       vb1 plus one sense Vgs where the replica cascodes need it.
     - margins at tt and ss_cold (``make review``, section 4.4) and over the
       crossings
     - Closed. Least margin of a bias-carrying device 81.1 mV at tt (tt
       runs) and 11.0 mV over the crossings (margins over the crossings).
   * - F4, G9
     - The replica cascodes of bias_gen left saturation at ff_hot, and the
       tier-2 replica's cascode was 1.25 times its CS where the cell's is
       2.0.
     - medium
     - The vcas clamp. MR2C is 32 um in eight fingers, twice MR2, at the
       density of the tier-2 cascode.
     - margins over the crossings; ``signoff/bias_gen.toml``
     - Closed. MR2C keeps 11.0 mV at ff_126_85_rw_cb, the least of any
       bias-carrying device (margins over the crossings). N2 in section 2.
   * - G6
     - Supply power was stated at one code and one corner.
     - medium
     - The power bench gives supply power and current at code 8, at the
       trimmed code and at code 15, at the 48 crossings.
     - power at the crossings
     - Closed. 23.93 mW at code 8 and 25.31 mW at code 10 at tt (tt runs).
       Over the crossings at most 34.13 mW at code 8, 35.10 mW and
       27.86 mA at the trimmed code, 40.89 mW and 32.45 mA at code 15
       (crossings).
   * - R10
     - A floating en or trim pin half-turns a DAC leg and draws crowbar
       current.
     - low
     - en has a weak pull-down (nmos of 0.15 by 20 um). en and trim must be
       driven.
     - startup releases the en driver and prints ``float_ua``
     - Closed. With en released by its driver the supply draws 0.21 uA at
       tt (tt runs), 0.09 uA at ss_cold and 4.02 uA at ff_hot (corner
       runs).

3.5 Noise
---------

The table lists the risks to the noise figure.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 26 16 24

   * - #
     - Risk
     - Severity
     - Design answer
     - Covered by
     - Status
   * - R5
     - Noise figure over 7 dB at ff_hot from the tier-1 drain noise and the
       gate-resistor noise.
     - high
     - Tier-1 gates DC-coupled through Rg, tier 1 at about 40 mS, tier-2
       gate resistors of rhigh, kc of 0.96.
     - noise at every corner, with each source's share (section 4.2)
     - Closed. 4.97 dB at tt (tt runs), 4.24 dB at ss_cold, 5.74 dB at
       ff_hot, 6.08 dB at worst (ss_114_85_rb_cw, crossings).
   * - F3
     - No simulation carried the gate resistance of the gain cells.
     - medium
     - Every finger contacted at both ends and two gate buses fed at both
       ends; 1.62 and 2.05 ohm computed ("TMA2X2 gate resistance of the
       cells"). The review bench ``gate_resistance`` adds it.
     - gate_resistance at tt and at ss_114_85_rb_cw (section 4.6)
     - Open, part of N2. It costs about 0.1 dB of noise figure and 0.02 dB
       of S21 at 4 GHz, and the tone gain at ss_114_85_rb_cw falls to
       10.99 dB with it (section 4.6).

3.6 Start-up and enable
-----------------------

The table lists the risks of start-up.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 26 16 24

   * - #
     - Risk
     - Severity
     - Design answer
     - Covered by
     - Status
   * - S3
     - The enable row passes when the bias generator never starts, because
       the final current is then the leakage.
     - high
     - The startup bench finds the conducting operating point with a
       ``.nodeset`` and prints no settle time unless the supply current is
       5 mA or more and the currents after the ramp and after the enable
       cycle each lie within 5 percent of it.
     - startup at every corner and crossing; planted fault
       ``startup_gate``
     - Closed. Final supply currents 19.96, 15.59 and 26.75 mA at tt,
       ss_cold and ff_hot, the same after the ramp and after enable (tt and
       corner runs). The planted fault ``startup_gate`` fails the
       startup_enable row in ``make check``. Settled 0.56 us after the ramp and 1.73 us
       after enable at tt (tt runs), 3.32 and 3.50 us at worst
       (ss_114_m40_rb_cw, crossings).

3.7 Verification
----------------

The table lists the risks that the benches and the sign-off configuration
judge something other than the design.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 26 16 24

   * - #
     - Risk
     - Severity
     - Design answer
     - Covered by
     - Status
   * - S2
     - The whole-amplifier rows could pass on schematics although the
       specification binds them on extracted transistors.
     - high
     - Every leaf cell has its ``layout`` key, so every bench simulates the
       netlists extracted from the layouts.
     - every ``signoff run``
     - Closed. All three leaf cells drawn and extracted.
   * - F7
     - The wiring between the cells was in no simulation.
     - medium
     - The floorplan gives each wire its route, length and layer, and the
       top level carries its estimated R, L and C.
     - every bench
     - Closed for the estimates. Open for the drawn core (H5).
   * - F5
     - Extracted devices are renumbered, so device probes by name would
       vanish and the headroom rows would fail with no figure.
     - high
     - The benches find each device by its nets, with drain and source
       taken either way round (``scripts/devices.tcl``).
     - ``tests/devices.test``; function and margins at every corner
     - Closed.
   * - F6, G8
     - A planted fault that patches only a schematic moves nothing once its
       cell is drawn, and a switch in the product that exists only for a
       planted fault is a defect.
     - high
     - Every planted fault in a drawn cell patches its layout script in a
       copy. The drawing procedure works the strip count out from the
       fingers, with no switch.
     - faults check of ``signoff/gain_cell_t2.toml`` and
       ``signoff/tma.toml`` in ``make check``
     - Closed. ``cs_source_strap`` caught by LVS, ``startup_gate`` by the
       startup_enable row and ``t2_cs_fingers`` by the gain_4g row; the
       drawn core's ``rg_bank_tie`` by its LVS (D6).
   * - R8
     - The gain equation of the plan counted the coupling divider once
       although both tiers were AC-coupled.
     - medium
     - Tier 1 is DC-coupled, so kc enters once.
     - lines at tt (section 4.5)
     - Closed for the plan's fault. The equation now reads 1.44 dB under
       the simulated gain (section 4.5) and serves only as a rough guide.
   * - R9
     - A function transient at a fixed step takes minutes a corner.
     - medium
     - The tone starts after the bias has settled, and the step before it
       is left to the error control.
     - CPU time in "TMA2X2 benches", section 4
     - Closed. The function bench took 155.3 s of analysis at tt with 8268
       points (a rerun of the tt run beside one other run).
   * - G4
     - The model linearises the cells at the transistors' operating point,
       so it does not follow trim, supply or temperature.
     - medium
     - One parameter set a corner, fitted from runs of bias_gen and of each
       cell alone over code, supply and temperature; the model bench runs
       it at seven points it was not fitted at, and a row of the project's
       own in ``signoff/tma.toml`` holds the error there to 0.5 dB.
     - model bench at tt, ss_cold and ff_hot (``make cards``, revision
       1fbcaa2)
     - Closed at the sign-off corners: 0.080, 0.102 and 0.084 dB at the
       unfitted points. The crossings ran the model of the first release.

3.8 Cascade
-----------

The table lists the risk that the plan of the second release found in a
cascade of two matrices.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 26 16 24

   * - #
     - Risk
     - Severity
     - Design answer
     - Covered by
     - Status
   * - H2
     - The second matrix's Rg carries the first matrix's output into a
       shared vb1 and back onto the first input line (loop gain about 0.26
       at 0.5 GHz on 44 pF, gain at 0.5 GHz moved by -2.0 to +2.6 dB).
     - high
     - vb1, vb2 and vcas are to reach each matrix through a resistor of its
       own into its own decoupling.
     - the cascade's sparam bench with the bias nets separated and joined
     - Open, section 2.

4. Runs behind the risks
========================

4.1 Line loss and phase (R4)
----------------------------

The table gives S21 at code 10 with the coil model of Q = 10 at 4 GHz and with
nearly lossless coils (a millionth of the loss), from lines at tt (tt runs).

.. list-table::
   :header-rows: 1

   * - Frequency
     - Q = 10 coils
     - Lossless coils
   * - 0.5 GHz
     - 12.27 dB
     - 12.68 dB
   * - 4 GHz
     - 12.50 dB
     - 13.73 dB
   * - 8 GHz
     - 12.78 dB
     - 14.71 dB

The coil loss costs 1.23 dB at 4 GHz and 1.93 dB at 8 GHz, against 0.27 and
0.69 dB in the first release, because the interstage coils of the retuned
lines are 2.8 to 4.0 nH. The lines were tuned with this loss in, so the gain
rises toward 8 GHz where the loss would tilt it down. The phase lag of each
section at 4 GHz, from the same run, is listed below. On the interstage and
output lines the drains feed the nodes, so these are lags of the summed waves.

.. list-table::
   :header-rows: 1

   * - Line
     - Sections and lag at 4 GHz
   * - input
     - input to g1a 30.2, g1a to tap (a wire) 1.2, tap to g1b 13.2, g1b to
       end 15.6 degrees
   * - interstage
     - mid1 to tap 20.5, tap to mid2 27.6, mid2 to feed_mid 23.9 degrees
   * - output
     - out1 to out2 43.2, out2 to output 12.1 degrees

The lines were tuned for flat gain over the corners rather than for equal phase
per section, so the sections differ by more than the plan's equal-phase rule
would give.

4.2 Noise contributions (R5)
----------------------------

The table gives each group's share of the output noise at tt, from noise at tt
(code 10, NF averaged over 0.5 to 8 GHz 4.97 dB, tt runs). Other holds the
rhigh tier-2 gate resistors, the wires and the external parts.

.. list-table::
   :header-rows: 1

   * - Group
     - 1 GHz
     - 4 GHz
     - 8 GHz
   * - source
     - 32.4 %
     - 31.9 %
     - 30.6 %
   * - Rg
     - 24.4 %
     - 24.7 %
     - 14.2 %
   * - Ri
     - 5.6 %
     - 2.5 %
     - 1.5 %
   * - tier-1 cells
     - 23.5 %
     - 28.2 %
     - 39.1 %
   * - tier-2 cells
     - 3.6 %
     - 3.0 %
     - 3.6 %
   * - coils
     - 4.0 %
     - 4.3 %
     - 5.8 %
   * - shunts and Rd
     - 2.4 %
     - 3.4 %
     - 4.0 %
   * - damping of the banks
     - 0.5 %
     - 0.1 %
     - 0.0 %
   * - bias_gen
     - 0.2 %
     - 0.0 %
     - 0.0 %
   * - other
     - 3.5 %
     - 2.0 %
     - 1.2 %

Rg, which is rsil and rppd, carries about a quarter of the output noise up to
4 GHz. The tier-1a cell carries most of the cells' share at 4 and 8 GHz, where
the input line delivers more of the signal to it.

4.3 Trim (R6, N1)
-----------------

The table gives the trim table at each sign-off corner, taken at the corner's
process and passive corner with 1.2 V and 27 C, from codes at each corner (tt
runs).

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
     - 9.49 dB
     - 12.00 dB
     - 13.59 dB
     - 0.368 dB
     - 4.10 dB
     - 10 (12.50 dB)
   * - ss_cold
     - 8.11 dB
     - 10.64 dB
     - 12.24 dB
     - 0.369 dB
     - 4.13 dB
     - 15 (12.24 dB)
   * - ff_hot
     - 10.98 dB
     - 13.27 dB
     - 14.64 dB
     - 0.341 dB
     - 3.66 dB
     - 5 (12.52 dB)

Every step is positive, the largest is the one from code 0 to code 1, and the
steps fall to about 0.2 dB toward code 15. The trim procedure takes the code
nearest 12.45 dB, above the 12 dB centre of the specification, because the
gain falls toward both ends of the temperature range and more at 1.14 V than
it rises at 1.26 V. At ss_cold code 15 lies 0.21 dB under the target (N1).
Over the crossings the codes run from 5 to 15.

4.4 Device margins (R7)
-----------------------

margins prints Vds - Vdsat (PSP ``vds`` and ``vdss``) of every MOS device at the
corner's trim code. The table gives the least of each group at the three
sign-off corners and over the 48 crossings at -40 and 85 C (tt runs, margins
over the crossings). Switches, inverters, the start-up devices, the vcas clamp
and the legs of trim bits that are 0 are left out by rules on their nets, in
the bench.

.. list-table::
   :header-rows: 1

   * - Group
     - tt (10)
     - ss_cold (15)
     - ff_hot (5)
     - Least over the crossings
   * - Tier-1 CS
     - 132.7 mV
     - 104.1 mV
     - 75.0 mV
     - 27.1 mV (ss_114_85_rb_cw)
   * - Tier-2 CS
     - 202.7 mV
     - 167.6 mV
     - 152.9 mV
     - 112.0 mV (ss_114_85_rb_cw)
   * - Cascodes of the cells
     - 397.0 mV
     - 436.0 mV
     - 428.7 mV
     - 311.4 mV (tt_114_85_rb_cw)
   * - Multiplier MN2
     - 387.4 mV
     - 360.5 mV
     - 399.7 mV
     - 170.2 mV (ss_114_85_rb_cb)
   * - Base DAC legs
     - 290.1 mV
     - 200.6 mV
     - 367.1 mV
     - 91.9 mV (ss_114_85_rb_cw)
   * - Replica CS
     - 116.5 mV
     - 96.3 mV
     - 51.5 mV
     - 19.9 mV (ff_114_85_rb_cw)
   * - Replica cascodes
     - 81.1 mV
     - 225.0 mV
     - 26.1 mV
     - 11.0 mV (ff_126_85_rw_cb)

The margins are from an operating point. The function bench, which takes the
least margin of the cells over the tone, reads 12.7 mV at ss_114_85_rb_cw
(crossings), against 27.1 mV at the operating point.

4.5 Gain equation (R8)
----------------------

lines evaluates S21 = (2 gm1 Zi kl) kc (2 gm2 Zout kl) at the operating point of
tt, code 10 (tt runs). gm1 (41.1 mS) and gm2 (20.8 mS) are the PSP gm summed
over the CS fingers of the extracted cells, Zout (24.7 ohm) is 50 ohm in
parallel with the two drain shunts (224 ohm at out1 and 62 ohm at out2), kc
(0.961) is Cc against the tier-2 gate capacitance, and kl is taken a line from
the coil model (0.965, 0.934 and 0.978). Zi is taken as 50 ohm. The equation
gives 11.06 dB against 12.50 dB simulated, 1.44 dB low, where it was 0.12 dB
high in the first release. It puts both drain shunts straight across the
output port, whereas the out1 shunt sits behind the 100 ohm section and the
out2 shunt, 120 ohm in the first release, is now 62 ohm. It also leaves out Rd
at mid1, the port coils and the plates. Which term accounts for the difference
was not run. The equation is a rough guide, and the benches give the figures.

4.6 Gate resistance (F3)
------------------------

The review bench ``gate_resistance`` trims the amplifier, then runs ``.sp`` and
``.noise`` at that code with the cell netlists as they are and with the drawn
gate resistance in series with every CS and cascode gate (1.62 ohm in the
tier-1 cells and 2.05 ohm in the tier-2 cells, from "TMA2X2 gate resistance of
the cells"). The tables give it at tt and at the weakest crossing, from
``signoff sim signoff/tma.toml gate_resistance --corner tt`` and ``signoff sim
build/crossings/crossings.toml gate_resistance --corner ss_114_85_rb_cw`` on
revision 49cda8b.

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
   * - Mean NF, 0.5 to 8 GHz
     - 4.97 dB
     - 5.08 dB
     - 6.08 dB
     - 6.20 dB

The bench also runs the function bench on both netlists, each trimmed again.
The table gives its tone gain and the least Vds - Vdsat of the cells.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, without
     - tt, with
     - ss_114_85_rb_cw, without
     - ss_114_85_rb_cw, with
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

The drawn gate resistance costs about 0.1 dB of noise figure and 0.02 dB of
gain, and it damps the ripple a little. The benches that the rows read leave
it out, because the kit's plain MOS model gives the gate none and the
extraction is capacitance only. With it the tone gain at ss_114_85_rb_cw falls
to 10.99 dB, under the floor of 11 dB. That miss stands in ``signoff/pending``
as a row of the project's own, and it is part of N2.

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
     - "Gain tilt from the rsil terminations over temperature", "Gain ripple at opposing resistor corners"
   * - open interstage end with no absorber
     - an rsil damping resistor Rd at mid1
     - "Gain tilt from the rsil terminations over temperature", "Gain ripple at opposing resistor corners"
   * - rppd drain shunts of about 200 ohm
     - about 220 ohm rsil at out1 and 60 ohm rppd at out2
     - "Gain ripple at opposing resistor corners", "Ripple at the capacitor corners with the gain cells extracted"
   * - one interstage node for a tier-1 drain and a tier-2 gate
     - the tier-2a gate on its own node (tap), with a matching extra node
       on the input line
     - "Interstage node over its capacitance budget"
   * - on-chip feed chokes of 80 and 40 nH
     - external 1 uH chokes behind the pins feed_mid and feed_out, with
       pad, bond wire and land in every bench
     - "Lines detuned by the buildable parts"
   * - 20 pF port capacitors
     - 60.2 pF, whose bottom plates load nodes of their own inside the
       port coils
     - "Lines detuned by the buildable parts"
   * - one VDD decoupling bank
     - a cmim bank beside every termination and shunt, tied to vb1 or the
       supply by a strap damped with rsil, and a damped VDD bank
     - "Supply feed resonance inside the band", "Local decoupling ringing with its strap"
   * - bias generator of 1 mA or less, multiplier device a cell finger
     - about 2.2 mA at tt, multiplier devices of 4 um length with K = 8 in
       moderate inversion and replicas of eight fingers, for matching and
       supply rejection; the rsil share of its resistor (85 percent) sets
       the temperature behaviour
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
     - the code nearest 12.45 dB, which centres the drift over supply and
       temperature
     - "Gain moving with the supply", "Gain over 13 dB at ss, 1.26 V and 0 C"
