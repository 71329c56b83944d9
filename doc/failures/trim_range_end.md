# Trim range exhausted with res and cap wcs

## 1. Failure

At every process corner with res and cap wcs the trim procedure chooses code 15, the top of the range. At ss with res and cap wcs, 1.2 V and 27 C, code 15 gives 12.24 dB at 4 GHz, 0.21 dB under the target of 12.45 dB, so the trim cannot centre the gain there and ss_cold (ss, 1.14 V, -40 C) runs at 11.82 dB.

## 2. Run

`signoff sim signoff/tma.toml codes --corner tt,ss_cold,ff_hot --samples 0` on revision ecda392, whose circuits are those of 1c83adc, with all three leaf cells extracted, and the codes chosen at the crossings in "TMA2X2 corner crossings", section 6 (`make crossings` on revision 001bdc7).

## 3. Cause

The gain at a given code fell with the buildable feeds and the retuned lines of revision c7cb0c4. In the first release ss_cold gave 13.28 dB at code 15 and chose code 11 (the codes bench as quoted in the design review of revision 43ba3b4, from an earlier run), against 12.24 dB at code 15 now, while the trim range of about 4.1 dB from code 0 to 15 stayed as it was. Which part of the retune costs most at this corner was not isolated by a run.

## 4. Fix

None in this release. Every locked row holds there. A wider range or more gain per code is to come with the work on the drift aims ("TMA2X2 design review", N1 and H1).
