# Function bench tone before the bias had settled

## 1. Failure

With the tone starting at 3 us, 2 us after the supply ramp, the function bench gave 11.18 dB at ss_cold, 0.36 dB below the sparam bench at the same corner and code (11.54 dB), and only 0.18 dB above the row's lower limit.

## 2. Run

`signoff run signoff/tma.toml`, rows function and gain_4g at ss_cold, trim code 13, on the circuits and benches of revision 70ea406. The startup bench of the same run gave a supply settle time of 1.99 us at ss_cold. The fix is in the function bench of revision ceb6e9e, whose circuits are those of 70ea406, and the figures after it are from that revision. Every figure in this note is from the schematic cells, on revisions earlier than this release.

## 3. Cause

At ss_cold the bias current reaches 2 percent of its final value only about 2 us after the ramp ends, so the measured cycles fell while the cell currents were still rising. The gain goes about as the square of the current.

## 4. Fix

The tone starts at 5 us, 4 us after the ramp. The function bench of revision ceb6e9e then gives 11.45 dB at ss_cold and 11.89 dB at tt (`signoff sim signoff/tma.toml function --corner ss_cold` and `--corner tt`), within 0.1 dB of the sparam bench. The CPU time stays near 20 s a corner, because the solver takes long steps before the tone.
