# Return ratio peaking from the loop break

## 1. Failure

The first loop break of the bias_gen bench gave the multiplier's return ratio a peak of 0.70 at 4.5 GHz at tt (0.70 at ss_cold, 0.72 at ff_hot), against 0.55 at DC. A ratio that rises with frequency would mean a loop near oscillation.

## 2. Run

`signoff sim signoff/bias_gen.toml bias_gen --corner tt,ss_cold,ff_hot --schematic`, first with the copies' drain and source on unity followers alone, then with the followers behind 1 GH and 1 F to ground. The first loop break was a draft of the bench, never committed, run on the bias_gen schematic of revision ea619e1. The fix is in `scripts/loop.tcl` of revision 4eb282f. The failure's figures are from the schematic. The ratio after the fix is from the same bench on revisions between 4eb282f and b6b36eb, with the schematic and with the extracted bias_gen. All of these revisions are earlier than this release.

## 3. Cause

The gates of MN2 are moved to the test node, and a copy of MN2 on nbias keeps the gate load. The copy's drain and source followed the AC voltages of pbias and source. At high frequency the test signal reaches the source node through the Cgs of the moved gates, and the copy's Cgs carried it straight into nbias. The path exists only in the broken loop, so the peak was the bench's and not the circuit's.

## 4. Fix

The copy's drain and source take the DC voltages of the real nodes through 1 GH and are held at AC ground by 1 F, so nbias sees the full gate load and no injected signal (`scripts/loop.tcl`). The ratio then falls from its DC value of 0.54 to 0.56 at every corner, with the schematic and with the extracted bias_gen alike.
