# Supply feed resonance inside the band

## 1. Failure

With the bench supply fed through 1 nH and 0.2 ohm, the gain rose to a peak of 12.9 dB near 0.7 GHz and S22 reached -8.3 dB at 0.8 GHz at ss_cold, which took the ripple to 1.60 dB against the 1.5 dB limit. The same circuit with an ideal supply had a flat low band.

## 2. Run

`signoff sim signoff/tma.toml sparam --corner ss_cold --samples 0`, S21 and S22 read from the sweep at 0.1 to 2 GHz, on the circuits of revision f5ef31c. The fix is the damped bank of revision b793c7a, and the figures after it are from the circuits of that revision. Every figure in this note is from the schematic cells, on revisions earlier than this release.

## 3. Cause

The 1 nH feed rings with the 44 pF VDD decoupling at 1/(2 pi sqrt(1 nH x 44 pF)) = 0.76 GHz. The drain shunts, the interstage termination and both chokes return to VDD, which is no AC ground near that frequency. A larger cmim vcas decoupling at the top level alone did not move it.

## 4. Fix

A second decoupling bank of 220 pF cmim behind a series rppd of about 7 ohm damps the resonance. The ripple at ss_cold fell to 0.83 dB and S22 to -10.0 dB at 1.45 GHz; at tt the ripple fell from 1.30 to 0.52 dB.
