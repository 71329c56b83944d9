# Strip vias drawn without cuts

## 1. Failure

The first drafts of the redrawn cells failed LVS. `signoff extract` reported for gain_cell_t1: "sg13_lv_nmos: 100 in the layout, 2 in the schematic (parallel ones as one); 107 nets in the layout, 5 in the schematic", and the same pattern for gain_cell_t2.

## 2. Run

`signoff extract signoff/gain_cell_t1.toml gain_cell_t1` and the same for gain_cell_t2, on drafts of the layout scripts not kept in the repository, made between revisions 1a76498 and 89abdfa. The fix is in revision 89abdfa. The figures are from the layouts of those drafts, extracted, which are earlier than this release.

## 3. Cause

The Via1 and Via2 of each source and drain strip were painted as boxes of 0.19 um, the size of the cut. Magic writes its via types to GDS as cuts of 0.19 um with a 5 nm border inside the painted box, so a box of 0.19 um holds no cut. The GDS had no Via1 at all on the strips, and every strip was a net of its own.

## 4. Fix

The strip vias are painted as boxes of 0.2 um, which give one cut each. The enclosure rules apply to the cut, and the deck reports no via error.
