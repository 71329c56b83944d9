# Gain tilt from the rsil terminations over temperature

## 1. Failure

With rsil-only terminations of 51 ohm and the line values tuned at 27 C, the ripple at a held bias was 5.3 dB at -40 C and 3.2 dB at 85 C, against 0.65 dB at 27 C. At -40 C the gain fell 2.6 dB at 0.5 GHz and rose 1.9 dB at 8 GHz.

## 2. Run

Scratch S-parameter decks (not kept) at tt and 1.2 V, at -40 and 85 C, with the bias current scaled by -10 and +10 percent to stand in for the tracking of bias_gen at a held trim code. The same decks were run with rppd-only terminations, which left the shape unchanged (ripple 1.07 to 1.12 dB), so the devices were not the cause. They ran on drafts of the first cut with rsil-only terminations, which were never committed. The fix is in revision f5ef31c, the first cut, and the ripple after it is from the circuits of that revision. Section 5 is from `signoff run signoff/tma_drift.toml` on revision ceb6e9e, whose circuits are those of 70ea406, and from the fix of revision dcc3dfe. Every figure in this note is from the schematic cells, on revisions earlier than this release.

## 3. Cause

rsil moves -21 and +18 percent at -40 and 85 C. At 0.5 GHz the gain follows Rg and Ri, at 8 GHz it follows the lines. A termination error also launches reverse waves, and the open end of the interstage line returns them, which raised the 8 GHz gain when cold. Rg and Ri each as half rsil and half rppd still gave 3.2 dB at -40 C, and a third rsil gave 2.4 dB.

## 4. Fix

Rg and Ri are each a 16.7 ohm rsil in series with rppd (42 and 59 ohm in total), an rppd shunt of about 500 ohm at mid1 absorbs part of the reverse wave, and the lines were retuned at 27, -40 and 85 C together. On revision f5ef31c the ripple is 0.93, 1.39 and 1.37 dB at 27, -40 and 85 C. The margin at -40 and 85 C is thin. At 85 C, 1.14 V and rsil wcs (rsil 34 percent high) the ripple is 2.8 dB, which no locked corner covers.

## 5. Later fix

With the bias generator in place and the code held from 27 C, the ripple was still 2.61 dB at tt_cold_rbcs (rsil low and cold) and 2.26 dB at tt_hot_rwcs (rsil high and hot), from `signoff run signoff/tma_drift.toml`, and shares of 50 to 72 percent rsil in the bias resistor moved it by under 0.05 dB. "Gain ripple at opposing resistor corners" gives the fix, which brought the worst ripple over those corners to 1.20 dB.
