# Interstage DC below the 0.15 V aim at mid1

## 1. Failure

At typical the interstage sits at 1.044 V at mid2 and 0.999 V at mid1, with VDD at 1.196 V on the die. mid1 is 0.20 V below VDD, against the aim of about 0.15 V. At ss, 1.14 V and -40 C mid1 is at 0.938 V.

## 2. Run

Scratch run, not kept in the repository: operating point of the S-parameter decks at tt, ss_cold and ff_hot with ideal bias sources in place of bias_gen, on the circuits of revision f5ef31c, the first cut. Every figure in this note is from the schematic cells, on a revision earlier than this release.

## 3. Cause

The feed choke carries 12 mA through its 16 ohm winding. The tier-1a current also crosses the two interstage coils, whose Q = 10 series resistors (8 ohm together) are the same at DC as at 4 GHz.

## 4. Fix

None. On revision f5ef31c the CS devices keep 53 mV over Vdsat at ss, 1.14 V and -40 C and 81 mV at 85 C, 1.14 V and rsil wcs, and every cascode is saturated, so the headroom rows hold. A coil model with a lower DC resistance would move mid1 toward 1.05 V.
