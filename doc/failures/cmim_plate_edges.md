# Metal5 and TopMetal1 spacing at the cmim plates

## 1. Failure

The first draft of gain_cell_t1 failed M5.a and M5.b (width and space of 0.2 and 0.21 um) at (25.7, -3.5), M5.f (space of 0.6 um beside a Metal5 line wider than 5 um) at y = -3.65 um, and TM1.b (TopMetal1 space of 1.64 um) at (30.25, -4.1). The first draft of gain_cell_t2 failed TM1.b at (19.175, -5.2).

## 2. Run

`signoff run signoff/gain_cell_t1.toml --only drc` and the same for gain_cell_t2, on first drafts of the layout scripts, scratch versions not kept in the repository, made between revisions adac350 and d446ee6. The fix is in revision d446ee6, the first committed layout scripts. The figures are from the layouts of those drafts, which are earlier than this release.

## 3. Cause

The cmim generator draws each bottom plate 0.6 um around the MIM and a tab 1 um wide that joins the units of a column and reaches 0.3 um past the plate. The Metal5 that ties the bottom plates to vss was drawn from the tab's end instead of the plate's edge, which left a slot 0.3 um high beside each tab. The top plate lies 0.2 um inside the MIM, and the TopMetal1 tab that brings vcas up to the Metal5 island started 1.0 um above the top plate in gain_cell_t1. In gain_cell_t2 the tab sat over the gap between the columns, 0.85 um from the right-hand top plate.

## 4. Fix

The Metal5 tie starts at the plate edge. The TopMetal1 tab reaches 1.2 um into a top plate of the right-hand column, and is placed over that plate and clear of the g feed in both cells. The deck reports no Metal5 or TopMetal1 error.
