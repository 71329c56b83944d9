# Bank top plates shorted to vss through a via stack

## 1. Failure

LVS of the drawn core found vss joined to vb1 and to the net of Rg's bank: "port vss lacks 3 cap_cmim bottom plate and also has 2 rppd end, 7 sg13_lv_nmos gate", with vb1 and rg_bank unmatched in the schematic.

## 2. Run

`signoff run signoff/tma_core.toml --only lvs` on drafts of `layout/tma_core.tcl`, scratch versions before revision 578c143, where the fix is, and the extracted flat netlist in `build/signoff/tma_core/` read after each.

## 3. Cause

Two things shorted the banks. The Metal4 route from Rg's bank to the vb1 bank, and the Metal5 line from bias_gen's vb1 port, each met its bank through a stack of Metal4 to TopMetal1 laid on the top plate bus. That bus starts at the edge of the bank's Metal5 sheet, which is the bottom plate and so vss, and the stack's Metal5 touched it. A Metal4 to Metal5 tie over the whole bottom bus of the extra vb1 bank also landed on the vb1 route where it ran under that bus.

## 4. Fix

Every stack from a top plate bus stands off the bank: the bus is carried 5 to 6 um past the bank's edge in TopMetal1, and the stack stands there. Each bottom bus is tied only over the span that its vss line reaches. LVS matches from revision 578c143.
