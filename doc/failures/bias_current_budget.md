# bias_gen over its 1 mA budget with two-finger replicas

## 1. Failure

With replicas of two cell fingers for vb1 and vb2, fed with 240 uA each at code 8, the bias generator drew 922 uA at ff_hot and code 8. The generator draws about 14 percent more at code 15 than at code 8 at typical, so it would have exceeded the 1 mA budget at ff_hot and code 15. That code-15 figure is an extrapolation and was not simulated on this version.

## 2. Run

Scratch run, not kept in the repository: an operating point of bias_gen with its cell loads (two tier-1 cells through 50 ohm and 40 pF, two tier-2 cells through 100 kohm rhigh) at ff, 1.26 V, 85 C, res_bcs and cap_bcs, code 8. It ran on a draft of the first cut with two-finger replicas, which was never committed. The fix is in revision f5ef31c, the first cut, and the currents after it are from the circuits of that revision. The figures of section 5 are from the circuits of revision 061187c. Every figure in this note is from the schematic cells, on revisions earlier than this release.

## 3. Cause

The beta multiplier runs one cell finger at the cell's own density (about 120 uA in each branch). Each replica finger then adds the same current again, and constant-gm biasing raises every current by about 28 percent at ff_hot.

## 4. Fix

Each replica is one finger (CS and cascode of w=2u, l=0.13u), and the DAC unit leg was halved to 3.53 uA. On revision f5ef31c the generator draws 480 uA at typical and code 8, and 668 uA at ff_hot and code 15.

## 5. Later change

The one-finger replicas and the small multiplier devices then failed the mismatch rows ("bias_gen cell current spread under mismatch"). Matching took larger devices and 2.15 mA at typical, code 8, which is over the plan's 1 mA bias budget. The specification limits supply power only (40 mW), and the amplifier draws about 24 mW with the larger bias, so the 1 mA budget was given up.
