# Tone gain under its floor with the drawn gate resistance

## 1. Failure

At ss, 1.14 V, 85 C with res bcs and cap wcs, the crossing with the lowest gain, the function bench gives a tone gain of 11.01 dB on the extracted cells, 0.01 dB above the floor of 11 dB. With the computed gate resistance of the drawn cells in series with every CS and cascode gate (1.62 ohm in gain_cell_t1, 2.05 ohm in gain_cell_t2) it gives 10.99 dB, under the floor. At tt the same resistance takes the tone gain from 12.44 to 12.42 dB.

## 2. Run

`signoff sim build/crossings/crossings.toml gate_resistance --corner ss_114_85_rb_cw --samples 0` and `signoff sim signoff/tma.toml gate_resistance --corner tt --samples 0` on revision 49cda8b, whose circuits are those of 1c83adc, with all three leaf cells extracted. The review bench runs the function bench on the cell netlists with and without the resistance, each trimmed again (code 9 at the crossing, code 10 at tt both ways).

## 3. Cause

The extraction is capacitance only and the kit's plain MOS model gives the gate no resistance, so the signed-off benches leave it out. The gain at ss, 1.14 V, 85 C sits at the bottom of the window because the gain moves up to 1.09 dB with the supply at ss ("Gain moving with the supply", section 5) while the trim holds the code from 1.2 V and 27 C, and the top of the window (12.87 dB at ss, 1.26 V, 0 C) leaves no room to raise the target. The resistance costs 0.02 dB there, more than the margin.

## 4. Fix

None in this release. The miss stands in `signoff/pending` as a row of the project's own. The fix is more gain at ss, 1.14 V, 85 C with less supply slope, which is the work of the drift aims ("TMA2X2 design review", H1 and N2), and the drawn core extracted with resistance.
