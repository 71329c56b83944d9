# Tap rows without contacts

## 1. Failure

A draft of gain_cell_t1 failed LU.d1 of the kit's KLayout deck three times, at (13.26, 9.98), (13.26, 4.74) and (13.26, 0): "Max. extension of an substrate tie Activ beyond Cont = 6.00".

## 2. Run

`signoff run signoff/gain_cell_t1.toml --only drc` on a draft of `layout/gain_cell_t1.tcl`, a scratch version not kept in the repository, made between revisions 1a76498 and 89abdfa. The fix is in revision 89abdfa, and the share of g after it is from the extracted layout of that revision. The figures are from layouts earlier than this release.

## 3. Cause

To keep vss metal away from the gate buses, the draft drew the tap rings with contacts on their left and right sides only (generator parameters `gtc 0 gbc 0` and `full_metal 0`). The top and bottom rows were then bare Activ, and their middle lay 13.26 um from the nearest contact. The deck allows a substrate tie to reach at most 6 um beyond a contact.

## 4. Fix

The rows carry contacts again, with Metal1 only over the contacts (`full_metal 0`). Each ring is set back from its gate buses instead (`set_y_to_guard 1.0`, about 1 um between a bus and the ring's Metal1), which holds the tap metal's share of g to about 0.7 fF in gain_cell_t1. The deck reports no LU error.
