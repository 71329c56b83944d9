# Gain ripple at opposing resistor corners

## 1. Failure

After trim, the ripple of S21 from 0.5 to 8 GHz followed the absolute value of the terminations Rg and Ri. With Rg at 40 percent rsil and Ri at 28 percent rsil, the ripple was 2.61 dB at tt_cold_rbcs and 2.26 dB at tt_hot_rwcs against the 1.5 dB limit. At 27 C the resistor corners alone gave 1.66 dB (tt_rbcs) and 1.47 dB (tt_rwcs).

## 2. Run

`signoff sim CONFIG sparam --corner C --samples 0` at the three locked corners and at tt_cold, tt_hot, tt_cold_rbcs, tt_hot_rwcs, tt_rbcs and tt_rwcs. The last two corners came from a scratch configuration that is not kept. The line values were tuned by a scratch CMA-ES search over direct S-parameter decks built like `benches/sparam.tcl`. Each evaluation trimmed every corner at its own process and resistor corner at 1.2 V and 27 C, then ran all nine corners, and nearly 1000 evaluations were made in all. The figures before the fix are from the circuits of revision 45b9eb6, and those after it from revision dcc3dfe, which holds the fix. Every figure in this note is from the schematic cells, on revisions earlier than this release.

## 3. Cause

The gain at 0.5 GHz follows Rg and Ri, the gain at 4 GHz follows them in part, and the gain at 8 GHz is set by the lines. The trim holds 4 GHz, so a low termination lowers the 0.5 GHz end and raises the 8 GHz end. The table gives the change of S21 when one termination is lowered by 20 percent, at tt with code 7 held.

| Change | 0.5 GHz | 4 GHz | 8 GHz |
|---|---|---|---|
| Rg -20 % | -1.03 dB | -0.42 dB | +0.65 dB |
| Ri -20 % | -1.55 dB | -0.95 dB | +0.10 dB |

The two opposing corners tilt the gain in opposite directions. The peak-to-peak value of S21 at tt_cold_rbcs minus S21 at tt_hot_rwcs (the corner spread below) bounds the ripple, because the ripple at one of the two corners can't be less than half of it. The corner spread was 4.34 dB.

Rg above 50 ohm lowers the sensitivity at 0.5 GHz but raises it at 8 GHz. From 42 to 80 ohm the tilt for a 20 percent drop of Rg went only from 1.67 to 1.57 dB, and S11 rose to -9.6 dB before retuning. A smaller rppd damping resistor at mid1 cuts the Ri tilt, but 250 ohm costs 0.9 dB of gain, which the trim range at ss_cold can't give.

## 4. Fix

The fix has four parts:

- Rg and Ri are each 26 percent rsil, close to the 25 percent floor.
- The damping resistor Rd at mid1 and the drain shunt xr1 at out1 are rsil. Where rsil is low, these resistors take more gain at 8 GHz than at 0.5 GHz, which opposes the tilt from the terminations. xr2 stays rppd because its loss is flat over the band.
- The coils and padding of the three lines were retuned over the nine corners together.
- The rsil share of the bias_gen multiplier resistor was raised from 70 to 88 percent, because the rsil shunts lower the gain when cold and the bias then compensates.

The table gives the corner spread of the new design and of two variants that undo one part each.

| Design | Corner spread |
|---|---|
| Committed before the fix | 4.34 dB |
| New design | 1.75 dB |
| New design, Rd and xr1 in rppd | 2.75 dB |
| New design, Rg and Ri at 40 and 28 percent rsil | 2.14 dB |

The resistor values at typical and 27 C are listed below.

| Element | Before | After |
|---|---|---|
| Rg (xrgs + xrgp) | 16.7 + 25.5 ohm | 13.2 + 37.4 ohm |
| Ri (xris + xrip) | 16.7 + 42.1 ohm | 14.9 + 42.3 ohm |
| Rd (xrd) | 504 ohm rppd | 346 ohm rsil |
| xr1, xr2 | 180, 180 ohm rppd | 248 ohm rsil, 127 ohm rppd |
| bias_gen RSIL + RPPD | 1423 + 617 ohm | 1793 + 242 ohm |

## 5. Results

S-parameters after trim are shown for each corner, before and after the fix.

| Corner | Code | S21 at 4 GHz | Ripple | S11 | S22 |
|---|---|---|---|---|---|
| tt | 7 / 6 | 11.95 / 11.90 dB | 0.50 / 0.52 dB | -12.9 / -13.2 dB | -11.1 / -12.2 dB |
| ss_cold | 13 / 11 | 11.54 / 11.40 dB | 0.85 / 1.00 dB | -13.6 / -13.7 dB | -10.1 / -11.9 dB |
| ff_hot | 2 / 2 | 12.06 / 12.16 dB | 1.15 / 1.18 dB | -11.9 / -12.5 dB | -12.5 / -13.2 dB |
| tt_cold | 7 / 6 | 11.88 / 11.74 dB | 1.35 / 0.61 dB | -12.5 / -13.3 dB | -11.1 / -13.5 dB |
| tt_hot | 7 / 6 | 11.49 / 11.55 dB | 1.06 / 0.50 dB | -13.0 / -13.0 dB | -11.1 / -11.5 dB |
| tt_cold_rbcs | 4 / 4 | 11.92 / 11.74 dB | 2.61 / 1.19 dB | -11.9 / -13.2 dB | -12.5 / -15.1 dB |
| tt_hot_rwcs | 10 / 9 | 11.60 / 11.72 dB | 2.26 / 1.20 dB | -13.0 / -12.5 dB | -10.0 / -10.2 dB |
| tt_rbcs | 4 / 4 | 11.89 / 11.91 dB | 1.66 / 1.18 dB | -12.4 / -13.3 dB | -12.5 / -14.1 dB |
| tt_rwcs | 10 / 9 | 11.97 / 12.05 dB | 1.47 / 0.94 dB | -13.0 / -12.8 dB | -10.0 / -10.8 dB |

K stays above 340 and |Delta| below 0.63 from 0.1 to 20 GHz at every corner. The mean NF from 0.5 to 8 GHz fell from 5.95 to 5.43 dB at ff_hot. The gain at 4 GHz is 0.16 dB below tt at tt_cold and 0.35 dB below at tt_hot.

The noise bench counts Rd and xr1 under its "shunts" group with the rppd shunts.
