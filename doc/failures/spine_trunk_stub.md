# Spine trunks that met one track

## 1. Failure

A draft of bias_gen failed M3.d of the kit's KLayout deck twice, at (172.2, 30.05) and (174.9, 33.05): Metal3 area under 0.144 um2.

## 2. Run

`signoff run signoff/bias_gen.toml --only drc` on a draft of `layout/bias_gen.tcl`, a scratch version not kept in the repository, made between revisions ea619e1 and 7d3a5a7. The fix is in revision 7d3a5a7, the first committed drawing of bias_gen. The figures are from the layout of that draft, which is earlier than this release.

## 3. Cause

Each trunk of the spine reaches from the lowest to the highest track of its net that passes over it. The tracks of the resistors and the capacitor come to the spine from the east, and were drawn from 0.4 um east of their trunk instead of 0.4 um west of it. The rxs and vcas trunks then met only the control row's track, and each was a Metal3 stub 0.3 um long, with the resistors and the capacitor cut off from the rest of their nets.

## 4. Fix

Tracks from the east start 0.4 um west of their trunk, and the layout script stops with an error when a trunk meets fewer than two tracks. The deck reports no Metal3 error and LVS matches.
