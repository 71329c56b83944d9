# Supply damping rppd under the deck's shortest length

## 1. Failure

`draw_resistor` refused the supply bank's damping resistor, rppd w=20u l=0.3u, with "length 0.3 um is under the deck's 0.5 um". A scratch cell drawn with it failed Rppd.e, Rppd.a and Sal.a.

## 2. Run

Magic on a draft of `layout/tma_core.tcl`, a scratch version before revision 578c143, and a scratch test cell of `layout/core_parts.tcl` checked with `signoff run --only drc,lvs`. The resistances are from ngspice on the kit's models at tt, 27 C.

## 3. Cause

The first release never drew the resistor; it was sized in the top level for 7.40 ohm without a check against the deck. 0.5 um is also the kit's own shortest rppd.

## 4. Fix

rppd w=27u l=0.5u, which gives 7.41 ohm against 7.40 ohm and stays within about 1.3 percent of it at the resistor corners. The core's netlist and layout carry it from revision 578c143. The top level of the amplifier still carries 20u by 0.3u (pending row core_in_amplifier).
