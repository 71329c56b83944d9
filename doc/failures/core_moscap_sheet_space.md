# Metal2 sheets of the MOS capacitors too close to their gate bars

## 1. Failure

The drawn core of revision f2d2c5f broke M2.e of the kit's design rules at 788 places, the first at (647.05, -292.868): Metal2 lines of which one is wider than 0.39 um, over a parallel run of more than 1.0 um, must be 0.24 um apart. Each place was a 0.225 um space between a unit's Metal2 sheet and a gate bar, two in each of the 394 units of the vcas bank, the damped supply bank and the vdd bank.

## 2. Run

The GDS of `make layout` on revision f2d2c5f, read in KLayout by a scratch script, not kept in the repository, that applies the rule's text as a space check on the merged Metal2 (0.24 um, runs over 1.0 um) and keeps the pairs with an edge on a line wider than 0.39 um. The same GDS gave no M2.e marker in the kit's KLayout deck as installed, both in `signoff run signoff/tma_core.toml --only drc` and in the deck's own `run_drc.py --table=metaln`, deep and flat. So the kit's deck alone does not show this fault.

## 3. Cause

`draw_moscap` in `layout/core_parts.tcl` drew each unit's Metal2 sheet from 0.74 um above the unit's lower ring line to 0.74 um below its upper one, and a 1.03 um gate bar on each ring line. That leaves 0.225 um, which meets M2.b's 0.21 um beside a narrow line but not M2.e, because the 9.3 um sheet and the bar are both wide lines that run side by side for the unit's whole width.

## 4. Fix

The sheet ends 0.76 um from each ring line, 0.245 um from each bar, and its Via1 and Via2 keep their 0.06 um inset from it. The sheet is 0.03 um shorter in a 9.7 um height. The scratch check finds no M2.e place in the core, and none of M1.e, M1.f, Mn.e and Mn.f for Metal2 to Metal5, or TM2.bR, in the core or the three cells. `signoff run signoff/tma_core.toml` gives SIGNOFF PASS with the row unchanged at the quoted digits: 62.2 ohm at tt and 27 C, and 54.85 to 70.095 ohm over the three corners at -40 and 85 C. The fix is in the revision that adds this note.
