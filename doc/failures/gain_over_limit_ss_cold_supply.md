# Gain over 13 dB at ss, 1.26 V and 0 C

## 1. Failure

The first crossings run with the inner temperatures gave 13.06 dB at 4 GHz at ss, 1.26 V, 0 C with res bcs and cap wcs, and 13.00 dB at 27 C, against the limit of 13 dB. The same corner gave 11.16 dB at 1.14 V and 85 C, so the code held from 27 C and 1.2 V spans 1.90 dB there.

## 2. Run

`make crossings` on revision 579f4a4 (sparam bench, all three leaf cells extracted), and two scratch runs of the sparam bench at six crossings (ss, 1.26 V, 0 and 27 C with res bcs and cap wcs; ss, 1.14 V, 85 C with res bcs and both cap corners, and with res and cap wcs; ff, 1.14 V, 27 C with res and cap bcs) on copies of that revision with one change each. These figures are from a revision earlier than this release. The fix is in revision 1c83adc, and the figures after it are from the sparam bench at the same crossings on the circuits of that revision, which are the circuits of this release. `make crossings` on revision 001bdc7 gives the same figures ("TMA2X2 corner crossings").

## 3. Cause

At ss with low resistors the gain rises about 1.0 dB from 1.14 to 1.26 V at a held code, against 0.4 dB at tt, and it peaks between 0 and 27 C. The trim chose code 10 (12.57 dB at 1.2 V and 27 C) over code 9 (12.41 dB), because 12.57 dB lies nearer the 12.5 dB target. The bias currents move by 2 percent over the supply range there, so the slope comes from the cells and lines and not from bias_gen.

## 4. Fix

A larger rsil share in Ri (30 percent in place of 16) was tried first. It left the gain at 13.07 dB and raised the ripple at ss, 1.14 V, 85 C with res and cap wcs from 1.41 to 1.61 dB, so it was dropped. The trim target is now 12.45 dB. Code 9 is then chosen at that corner, and the same crossings give 12.87 dB at 1.26 V and 0 C and 11.08 dB at 1.14 V and 85 C. The other crossings keep their codes. The point ss, 1.26 V, 0 C with res bcs and cap wcs is a corner of the project's range configuration. The supply slope itself is the subject of the margins that a cascade of two matrices needs, and is not reduced here.
