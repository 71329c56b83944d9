# bias_gen trim step at the 0.4 dB limit with a 24 LSB base

## 1. Failure

With a base leg of 24 LSB, the tier-1 cell gm rose from 34.51 mS at code 0 to 35.32 mS at code 1. Because the gain goes as gm1 gm2, that step is 0.40 dB, on the 0.4 dB limit for a trim step. The current alone stepped 0.35 dB.

## 2. Run

Scratch run, not kept in the repository: operating points of bias_gen with its cell loads at all 16 codes, tt, 1.2 V, 27 C, reading the cell current and the PSP gm of the tier-1 CS device. It ran on a draft of the first cut with a 24 LSB base leg, which was never committed. The fix is in revision f5ef31c, the first cut, and the steps after it are from the circuits of that revision. Every figure in this note is from the schematic cells, on revisions earlier than this release.

## 3. Cause

The cell gm grows about as the current to the power 0.53, so gm1 gm2 grows slightly faster than the current, and the largest relative step is the one from code 0 to code 1.

## 4. Fix

The base leg is 26 LSB and the multiplier mirror 34 units, so code 8 still gives 120 uA a finger. On revision f5ef31c the largest step in gm1 gm2 is 0.37 dB at typical and the range over the 16 codes is about 4.1 dB.
