# Metal1 notch at the gate stacks of the device rows

## 1. Failure

The first draft of the device rows failed M1.b of the kit's KLayout deck nine times, among them at (15.555, 30.35) and (15.125, 30.35), on the gate of MCH.

## 2. Run

`signoff run signoff/bias_gen.toml --only drc` on a scratch drawing of the two device rows alone, not kept in the repository, made between revisions ea619e1 and 7d3a5a7. The fix is in revision 7d3a5a7, the first committed drawing of bias_gen. The figures are from the layout of that drawing, which is earlier than this release.

## 3. Cause

Each gate is taken up from its contact pad through a Metal1 extension 0.26 um wide to a Via1, whose own Metal1 is 0.3 um square. Where the extension meets the pad of a 2 um gate (MCH) or the bar over several fingers, the wider via metal left steps of 0.02 um on each side, 0.1 um above the pad. The deck reads the gap between the pad's top edge and the step as a notch under 0.18 um.

## 4. Fix

The extension is drawn 0.3 um wide, as wide as the via metal, so that it has straight sides. The deck reports no Metal1 error in the rows.
