# Drawn core over the kit's MIM area

## 1. Failure

The first drawing of the core failed the kit's DRC deck on one rule, MIM.gR: "Max. recommended total MIM area per chip is 174800 um2, Total used MIM area is 340718 um2", reported at each of 393 MIM shapes.

## 2. Run

`signoff run signoff/tma_core.toml --only drc,lvs` on a draft of `layout/tma_core.tcl`, a scratch version not kept in the repository, before revision 578c143, where the fix is. The figures are from that drawn draft.

## 3. Cause

The first release drew only the leaf cells, and every bank of the top level was a cap_cmim estimate. Drawn as written, the supply banks (44.6 pF, and 220 pF behind the damping rppd) took 196 units of 30 um, 176,400 um2, and the vcas bank 33 more. With the port capacitors, Cc, the local banks and the cells' own decoupling the core held about twice the limit.

## 4. Fix

The two supply banks and the vcas bank are thin-oxide nMOS capacitors (sg13_lv_nmos, w=80u, l=0.75u, ng=8, 757 fF a unit; 57 units for 44.6 pF and 280 for 220 pF), drawn by `draw_moscap` in `layout/core_parts.tcl`. The channel length was chosen from a scratch sweep with the kit's RF model: 0.75 um gives a Q of 10.8 at 8 GHz a unit, where 2 um gives 2.1. vb1, the port capacitors, Cc and the local banks stay cap_cmim. On revision 578c143 the core holds 164,348 um2 of MIM and passes DRC. The top level of the amplifier still carries the cmim banks of the first release (pending row core_in_amplifier).
