# Gain ripple of the first line values

## 1. Failure

With every line at its constant-k values (245 fF and 612.5 pH at 50 ohm, 122 fF and 1225 pH at 100 ohm) and 51 ohm rsil terminations, S21 was 12.96, 13.18 and 11.59 dB at 0.5, 4 and 8 GHz at typical. The ripple from 0.5 to 8 GHz was 2.5 dB against the limit of 1.5 dB.

## 2. Run

Scratch run, not kept in the repository: S-parameter deck at tt, 1.2 V and 27 C with ideal bias sources in place of bias_gen (120 uA a finger), followed by an AC run that printed every line node against the input port. It ran on a draft of the first cut with the constant-k lines, which was never committed. The fix is in revision f5ef31c, the first cut, and the ripple after it is from the circuits of that revision. Every figure in this note is from the schematic cells, on revisions earlier than this release.

## 3. Cause

The gain held flat to 4 GHz and then fell. The tier-2a gate sits on a 100 ohm node, where its gate loss weighs twice as much as on the 50 ohm node, so its drive fell 1.1 dB from 1 to 8 GHz while the tier-2b drive fell 0.2 dB. The cell gm of each tier falls a further 0.4 dB by 8 GHz. Lossless coils moved the 8 GHz gain by only 0.4 dB, so the coil loss was not the cause.

## 4. Fix

The coil and padding values of the three lines were tuned in simulation, starting from the constant-k values, for flat gain at 27, -40 and 85 C together. The tuned values are in the line netlists. On revision f5ef31c the ripple at typical is 0.93 dB.
