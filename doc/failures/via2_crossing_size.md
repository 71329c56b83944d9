# Via2 left out where a trunk crosses a track of its own width

## 1. Failure

A draft of bias_gen failed LVS with, among others, "in the layout, port en lacks 2 sg13_lv_nmos gate, 2 sg13_lv_pmos gate" and "port vdd lacks 2 sg13_lv_nmos gate". No gate of the device rows reached its track.

## 2. Run

`signoff extract signoff/bias_gen.toml bias_gen` on a draft of `layout/bias_gen.tcl`, a scratch version not kept in the repository, made between revisions ea619e1 and 7d3a5a7. The fix is in revision 7d3a5a7, the first committed drawing of bias_gen. The figures are from the layout of that draft, extracted, which is earlier than this release.

## 3. Cause

The layout script draws a Via2 wherever a Metal3 trunk crosses a Metal2 track of its own net, and only where the crossing is at least 0.3 um in both directions. The gate trunks of the device rows and their tracks are both 0.3 um wide, and the crossing computed in floating point came out a hair under 0.3 um, so no Via2 was drawn at any gate.

## 4. Fix

A crossing of 0.29 um or more takes a Via2. A Via2 box is the crossing less 0.05 um on each side, so a crossing of 0.3 um still gives one 0.19 um cut. LVS matches.
