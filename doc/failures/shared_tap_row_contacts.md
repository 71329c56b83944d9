# Contact spacing in the tap row shared by the CS and cascode rings

## 1. Failure

The first draft of gain_cell_t1 failed the kit's KLayout deck with 149 errors of Cnt.b (contact space of 0.18 um or more), all in the row at y = 3.18 um between the CS device and the cascode.

## 2. Run

`signoff run signoff/gain_cell_t1.toml --only drc` on the first draft of `layout/gain_cell_t1.tcl`, a scratch version not kept in the repository, made between revisions adac350 and d446ee6. The fix is in revision d446ee6, the first committed layout scripts. The figures are from the layout of that draft, which is earlier than this release.

## 3. Cause

Each device has the generator's tap ring, and the cascode is placed one finger pitch (0.51 um) to the right of the CS device and one device height up, so that each cascode source lies over a CS drain and the two rings share one row. The generator puts the ring contacts at a pitch of 0.34 um from the ring's own corner. The two sets of contacts in the shared row were offset by 0.51 um, which is not a multiple of 0.34 um, so they overlapped and crowded each other.

## 4. Fix

The CS ring is drawn without contacts in its top row (generator parameter `gtc 0`), and the contacts of the cascode ring serve the shared row. The row still ties the substrate between the devices, and the deck reports no Cnt.b error.
