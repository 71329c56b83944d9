# cs_drain straps without a common bar

## 1. Failure

With the strip vias in place, LVS of gain_cell_t1 still failed: "sg13_lv_nmos: 52 in the layout, 2 in the schematic (parallel ones as one); 30 nets in the layout, 5 in the schematic". gain_cell_t2 failed in the same way.

## 2. Run

`signoff extract signoff/gain_cell_t1.toml gain_cell_t1` and the same for gain_cell_t2, on drafts of the layout scripts not kept in the repository, made between revisions 1a76498 and 89abdfa. The fix is in revision 89abdfa. The figures are from the layouts of those drafts, extracted, which are earlier than this release.

## 3. Cause

The redrawn cascode sits straight above the CS device, so each CS drain strip is strapped straight up to the cascode source strip above it. The earlier drawing joined its straps with a Metal3 bar between the devices, and the draft had no such bar. Each CS drain strip and the cascode source strip above it then formed a cs_drain net of their own, and gain_cell_t1 became 26 cascodes in parallel instead of one.

## 4. Fix

A Metal3 bar 0.4 um high over the shared tap row joins the straps. It lies about 0.8 um from both gate buses and far from d. LVS matches in both cells.
