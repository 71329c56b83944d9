# bias_gen out of saturation at ss, 85 C and 1.14 V

## 1. Failure

At ss, 1.14 V, 85 C with res and cap bcs, the first-stage bias_gen held its multiplier device XMN2 at 94 mV below saturation and every DAC leg source at 59 mV below, with the series leg switches deep in triode. The bias current then followed the supply, and the gain at 4 GHz fell to 9.31 dB.

## 2. Run

Scratch runs, not kept in the repository: operating points of the whole amplifier at the crossings with the first-stage netlists (XMN2 at 136 mV Vds against 228 mV Vdsat, the base leg at 251 mV against 307 mV), and `signoff sim` of the sparam bench over the 48 crossings. They ran on the circuits of revision 7d7caa3, before the fix of revision 353a245, with the schematic cells. The margins after the fix are from the margins bench over the crossings on revision 4bb30d6, whose circuits are those of d9b5fc8, with the gain cells extracted and bias_gen from its schematic. Both revisions are earlier than this release.

## 3. Cause

The multiplier ran in strong inversion. MN1 at W/L 4 had a Vdsat of 0.45 V at ss and 85 C, which put 0.30 V across R, and the pmos mirror at W/L 1 a finger needed 0.71 V of source-gate voltage. Together they left MN2 0.14 V at 1.14 V. Each DAC leg stacked a series switch on its mirror device, and vb1 sits at 0.85 V at ss and 85 C, so the leg had 0.29 V for two devices.

## 4. Fix

The table lists the changes.

| Part | Before | After |
|---|---|---|
| MN1 | w=16u l=4u ng=8 | w=32u l=4u ng=2 |
| MN2 | w=128u l=4u ng=64 | w=256u l=4u ng=16 |
| pmos unit finger | w=2u l=2u, 3.5 uA | w=16u l=2u, 7 uA |
| DAC legs | series switch on each leg | gate switched, no series device |

The leg gates now go to pbias through a transmission gate, or to vdd, so a leg costs one Vdsat only. At the same crossing XMN2 keeps 160 mV and the base leg 93 mV, and every bias-carrying device keeps 19.6 mV or more at all 48 crossings and the three sign-off corners, least in the replica CS XMR1 at ss, 1.14 V, 85 C, res bcs, cap wcs (`signoff sim build/crossings/crossings.toml margins --samples 0` on revision 4bb30d6, before the first release, after `make crossings` wrote that configuration; gain cells extracted, bias_gen from its schematic).
