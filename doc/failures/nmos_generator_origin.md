# MN row strips missed by their vias

## 1. Failure

The first complete draft of bias_gen failed M1.a of the kit's KLayout deck four times, at (106.65, 22.365), (5.91, 22.365) and twice more, at the ends of the MN row.

## 2. Run

`signoff run signoff/bias_gen.toml --only drc` on a draft of `layout/bias_gen.tcl`, a scratch version not kept in the repository, made between revisions ea619e1 and 7d3a5a7. The fix is in revision 7d3a5a7, the first committed drawing of bias_gen. The figures are from the layout of that draft, which is earlier than this release.

## 3. Cause

The row of wide fingers is drawn by one procedure for the pmos array and the MN row, which places each generator instance so that its first strip lands on the row's grid. The kit's MOS generator puts the origin of a pmos at the corner of its n-well, 0.31 um outside the diffusion, and that of an nmos at the edge of the diffusion. The procedure used the pmos offset for both in x, so every strip of the MN row sat 0.18 um left of its vias, dummy ties and gate stubs, and the Metal1 left between them was narrower than 0.16 um.

## 4. Fix

The instance is placed 0.46 um left of its first strip for a pmos and 0.15 um for an nmos. The deck reports no Metal1 error and LVS matches.
