# Metal1 tie of the tap ring too close to the gate bus

## 1. Failure

The first draft of gain_cell_t1 failed M1.e of the kit's KLayout deck once, at (13.26, 0.172): Metal1 lines with one wider than 0.15 um and a parallel run over 1.0 um must be 0.22 um apart.

## 2. Run

`signoff run signoff/gain_cell_t1.toml --only drc` on the first draft of `layout/gain_cell_t1.tcl`, a scratch version not kept in the repository, made between revisions adac350 and d446ee6. The fix is in revision d446ee6, the first committed layout scripts. The figures are from the layout of that draft, which is earlier than this release.

## 3. Cause

The bottom row of the CS tap ring was tied to the vss bus through a Metal1 plate 1.2 um tall painted along the whole row. The plate merged with the ring's Metal1, which made the ring row a wide line over the whole device. The generator places the bottom gate bus 0.185 um above the ring's Metal1, which is legal beside the 0.16 um ring and not beside a wide line.

## 4. Fix

The ring is tied through Metal1 stubs 0.4 um wide every 1.02 um, each with its own Via1 to a Metal2 plate under the vss bus. No stub runs 1 um along the gate bus, and the deck reports no M1.e error.
