# vcas riser beside the cmim column tab

## 1. Failure

A draft of bias_gen failed TM1.b of the kit's KLayout deck once, at (193.415, 64.892): TopMetal1 space of 1.64 um.

## 2. Run

`signoff run signoff/bias_gen.toml --only drc` on a draft of `layout/bias_gen.tcl`, a scratch version not kept in the repository, made between revisions ea619e1 and 245a14f. The fix is in revision 245a14f. The figures are from the layout of that draft, which is earlier than this release.

## 3. Cause

The TopMetal1 tab that takes vcas up from the top plates of CVC was placed 20 um left of the middle of the capacitor, over the left-hand column. The cmim generator draws a TopMetal1 tab 1.64 um wide at the middle of the top edge of each column of units, and it ends 1.1 um above the top plate. The riser and that tab were 1.23 um apart.

## 4. Fix

The riser stands over the right-hand column, at the x of the spine's vcas trunk, 1.8 um from that column's tab. The deck reports no TopMetal1 error.
