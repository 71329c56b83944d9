# bias_gen cell current spread under mismatch

## 1. Failure

With a one-finger multiplier device MN1 and one-finger replicas for vb1 and vb2, the ten locked mismatch samples at typical gave gain_4g_db from 11.91 to 13.39 dB (sigma 0.44 dB) and supply_mw from 21.8 to 26.6 mW (sigma 1.4 mW). Over 40 seeds the sigma of the supply current was 9.4 percent.

## 2. Run

`signoff sim signoff/tma.toml sparam --corner tt` and `signoff sim signoff/tma.toml power --corner tt --samples 10`, on the circuits of revision f8722e1 for the failure and of revision 061187c, which holds the fix, for section 4. The spread was split in scratch runs, not kept in the repository, with operating points of the whole amplifier under the kit's mismatch sections at seeds 1 to 40, with the draw of one device group switched off at a time (mm_ok=0 on the instance), on the circuits of revision f8722e1. Every figure in this note is from the schematic cells, on revisions earlier than this release.

## 3. Cause

The table gives the sigma of the supply current at code 8 with one group's mismatch removed.

| Group without mismatch | Supply current sigma |
|---|---|
| none | 9.4 % |
| MN1 and MN2 | 3.0 % |
| vb1 and vb2 replicas | 7.9 % |
| pmos mirror and DAC legs | 8.0 % |

The multiplier dominated. MN1 (2u by 0.13u) has a Vth sigma of about 7.6 mV, and an offset between MN1 and MN2 moves the current by twice its ratio to I R, which was about 0.13 V. Each one-finger replica added about 5 percent to its tier (7.6 mV at a gm/I of about 6.7 per volt). The kit also draws the 2 nm length mismatch once per instance, whatever its finger count, so a 0.13u replica carries about 1 percent of current error that more fingers do not remove, and every gain cell carries the same.

## 4. Fix

The table lists the sizes that changed.

| Device | Before | After |
|---|---|---|
| MN1 | w=2u l=0.13u ng=1 | w=16u l=4u ng=8 |
| MN2 | w=8u l=0.13u ng=4 (K = 4) | w=128u l=4u ng=64 (K = 8) |
| MP1, MP2 | w=34u l=1u ng=34 | w=68u l=2u ng=34 |
| DAC unit finger | w=1u l=1u, one finger an LSB | w=2u l=2u, eight fingers an LSB |
| MR1, MR1C, MR2, MR2C | w=2u ng=1 | w=16u ng=8 |
| RSIL | w=0.5u l=37.1u | w=1u l=188.4u |
| RPPD | w=1u l=1.77u | w=2u l=5.46u |

The unit finger still carries 3.53 uA, so the multiplier runs at 120 uA and each replica at 960 uA at code 8, 120 uA a finger. The longer pmos channel halves the effect of the length mismatch on the MP1 to MP2 ratio, and the wider resistors cut their share from 0.8 to 0.4 percent. The replicas now have eight fingers, which reverses the one-finger replicas of "bias_gen over its 1 mA budget with two-finger replicas". On revision 061187c the generator draws 2.15 mA at typical and code 8, 2.53 mA at code 15, and 2.53 mA at ff_hot with its trim code 2.

On the same revision the ten locked samples give gain_4g_db from 11.68 to 12.13 dB (sigma 0.126 dB) and supply_mw from 23.49 to 24.51 mW (sigma 0.365 mW, 1.5 percent), with 24.21 mW without mismatch. Over seeds 11 to 40 the sigma is 0.13 dB and 1.5 percent.

The longer multiplier channel also lowers the supply sensitivity. At typical, 27 C and code 8 on revision 061187c, the tier-1 cell current moves from -2.1 to +1.9 percent between 1.14 and 1.26 V, against -5.2 and +4.9 percent before. Most of the rest comes from the drains of MN2 and MP1, which follow VDD because a cascoded multiplier does not fit at 1.14 V.
