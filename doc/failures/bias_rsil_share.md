# Gain drift at a held code with half of R in rsil

## 1. Failure

After the multiplier devices were given a 4 um channel ("bias_gen cell current spread under mismatch"), a multiplier resistor of half rsil and half rppd let the gain at 4 GHz fall 0.77 dB at -40 C below its 27 C value at the held trim code, against a drift budget of 0.5 dB.

## 2. Run

`signoff sim signoff/tma_drift.toml sparam --corner C --samples 0` for C in tt, tt_cold, tt_hot, tt_cold_rbcs and tt_hot_rwcs, once for each rsil share. The 65 percent share is the circuits of revision 061187c. The 50 percent share is those circuits with half of R in rsil, a variant between revisions f8722e1 and 061187c that was never committed. The 70 percent figures are from the circuits of revision 70ea406, the first-pass bias from those of revision f8722e1, and section 5 from those of revision dcc3dfe. Every figure in this note is from the schematic cells, on revisions earlier than this release.

## 3. Cause

MN1 is no longer a gain-cell finger, so the cells follow the multiplier current and not the constant-gm condition of their own device. With half of R in rsil, the tier-1 cell current at code 7 was 4.98 mA at -40 C, 5.83 mA at 27 C and 6.65 mA at 85 C, which is too steep a rise for the terminations. More rsil (3100 ppm/K) raises R when hot and lowers it when cold, so the current flattens.

## 4. Fix

RSIL was first set to 65 percent of R (w=1u l=188.4u, with RPPD w=2u l=5.46u, about 2.03 kohm in total). On revision 061187c the tier-1 cell current at code 7 is 5.25, 5.83 and 6.42 mA at -40, 27 and 85 C. The table gives S21 at 4 GHz and the ripple from 0.5 to 8 GHz for both shares.

| Corner | Code | 50 % rsil, gain | 50 % rsil, ripple | 65 % rsil, gain | 65 % rsil, ripple |
|---|---|---|---|---|---|
| tt | 7 | 11.92 dB | 0.50 dB | 11.93 dB | 0.50 dB |
| tt_cold | 7 | 11.15 dB | 1.33 dB | 11.65 dB | 1.35 dB |
| tt_hot | 7 | 11.82 dB | 1.06 dB | 11.57 dB | 1.06 dB |
| tt_cold_rbcs | 5 | 11.37 dB | 2.60 dB | 11.93 dB | 2.61 dB |
| tt_hot_rwcs | 10 | 12.07 dB | 2.25 dB | 11.73 dB | 2.26 dB |

The gain has its maximum near 27 C at every share. 65 percent balanced the drop at both ends at 1.2 V (-0.28 dB at -40 C, -0.36 dB at 85 C), but the bias current also falls about 2 percent at 1.14 V, which left ss_cold at 11.38 dB. The share was then raised to 70 percent (RSIL w=1u l=206u, RPPD w=2u l=4.5u), which gives -0.07 and -0.46 dB at -40 and 85 C and 11.54 dB at ss_cold (code 13), 12.06 dB at ff_hot (code 2), from the same commands with `signoff/tma.toml` for the locked corners on revision 70ea406. Note that the ripple at tt_cold_rbcs and tt_hot_rwcs stays above 1.5 dB at both shares and with the first-pass bias (2.67 and 2.28 dB), so it comes from the terminations and lines ("Gain tilt from the rsil terminations over temperature"), not from the bias.

## 5. Later change

When Rd and the drain shunt at out1 became rsil ("Gain ripple at opposing resistor corners"), they lowered the gain when cold, and the share was raised to 88 percent (RSIL w=1u l=260u, RPPD w=2u l=1.6u). The gain at 4 GHz is then 0.16 dB below tt at tt_cold and 0.35 dB below at tt_hot.
