# n-well notch between the switch row and the array

## 1. Failure

The first complete draft of bias_gen failed NW.b of the kit's KLayout deck once, at (15.96, 61.65): n-well regions of the same net must be 0.62 um apart or merged.

## 2. Run

`signoff run signoff/bias_gen.toml --only drc` on a draft of `layout/bias_gen.tcl`, a scratch version not kept in the repository, made between revisions ea619e1 and 7d3a5a7. The fix is in revision 7d3a5a7, the first committed drawing of bias_gen. The figures are from the layout of that draft, which is earlier than this release.

## 3. Cause

The n-well over the pmos of the switch row ends 0.5 um above the row's tap, and the n-well of the pmos array begins 1.4 um below the diffusion of its first row. With the array 1.6 um above the top of the switch row, the two wells, both on vdd, were 0.3 um apart.

## 4. Fix

The array starts 2.0 um above the switch row, which leaves 0.7 um between the wells. The deck reports no NWell error.
