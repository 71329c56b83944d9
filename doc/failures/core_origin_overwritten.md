# Core drawn around a moved bias_gen origin

## 1. Failure

After the 9.24 ohm rppd went in between Rg's bank and the vb1 bank, the core failed the kit's DRC deck on MIM.d and Pin.f_M2, and LVS: C_out stood at (148, -18) over tier 1 instead of over bias_gen, and the en and trim pins sat at x = 111 um, away from bias_gen's west edge.

## 2. Run

`signoff run signoff/tma_core.toml --only lvs,drc` on a draft of `layout/tma_core.tcl` between revisions 63739cc and c510f9a, where the fix is, and a scratch copy of the script that printed C_out's place after each part was drawn. The figures are from that drawn draft.

## 3. Cause

The new lines read the centre of the rppd's upper pad into `bx` and `by`, which already held bias_gen's origin. Everything drawn after them from that origin (C_out, the control pins, bias_gen's vss and vdd labels) moved with it.

## 4. Fix

The pad's centre goes into `route_x` and `route_y`. DRC is clean and LVS matches from revision c510f9a.
