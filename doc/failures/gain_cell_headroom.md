# Gain cells in triode at ss, 85 C and 1.14 V

## 1. Failure

With ideal bias currents in place of bias_gen, the amplifier at ss, 1.14 V and 85 C with res and cap bcs reached at most 9.6 dB at 4 GHz (9.26, 9.61 and 9.16 dB with 1.0, 1.2 and 1.4 mA into each replica). No bias design could reach 11 dB there.

## 2. Run

Scratch runs, not kept in the repository: a one-point `.sp` at 4 GHz of the whole amplifier with ideal currents into the two replicas, swept in current, at the corners of the crossings. They ran on the circuits of revision 7d7caa3, and the ceiling after the fix on those of revision 353a245, which holds it. Every figure in this note is from the schematic cells, on revisions earlier than this release.

## 3. Cause

At res bcs the terminations and shunts are low, so the trim asks for more gm, and at ss and 85 C the cells need 7 to 9 mA of tier-1 current for it. The CS drain sits one cascode Vgs below vcas (VDD), and the cascode, as wide as the CS, needed 0.86 V there. The CS went into triode (Vds 285 mV against 306 mV Vdsat) and its gm fell as the current rose.

## 4. Fix

The cascodes are wider than their CS: 125 um (50 fingers of 2.5 um) in the tier-1 cell and 100 um (25 fingers of 4 um) in the tier-2 cell. The ceiling at the same crossing rose to 11.6 dB. The tier-1 cascode stops at 1.25 times because its drain sits on the interstage line, whose nodes mid1 and mid2 had only 39 and 27 fF of padding left. The extra drain capacitance came off the padding of mid1, mid2, out1 and out2. Each bias replica keeps the cascode density of its tier (bias_gen.sch).
