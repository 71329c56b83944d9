# Lines detuned by the buildable parts

## 1. Failure

With the external chokes, pads, bond wires, port capacitor plates, coil capacitances and wire parasitics added to the first release's lines, the trim at tt went to code 15 and still gave only 12.16 dB at 4 GHz, against 12.58 dB at code 9 before. S21 fell from 14.7 dB at 0.5 GHz to 10.9 dB at 8 GHz (ripple 3.8 dB), and S11 reached -8.2 dB.

## 2. Run

Scratch `.sp` runs of the top level at tt with the three leaf cells extracted, at fixed codes with the trim procedure's deck. They ran on a working tree between revisions a36f0eb and c7cb0c4, never committed, which held the first release's lines with the buildable parts added and not yet retuned. The figure before the buildable parts (12.58 dB at code 9) is from the circuits of the first release, revision f5b48d3. The fix is in revision c7cb0c4. Every figure in this note is from the extracted cells, on revisions earlier than this release.

## 3. Cause

Each coil's capacitance to substrate lands on its two nodes, 10 to 38 fF a coil end, and five line nodes had less padding left than that. The cut-off of the interstage and output lines fell, so the gain at 8 GHz dropped. The plates of the 60 pF port capacitors (463 fF each) and the 100 fF pads load the line ends, and the local returns of Ri and Rg raise the gain at 0.5 GHz by about 0.5 dB. A first retune on a model with plain resistors in place of the kit's rsil and rppd gave 1.4 dB of worst ripple, but 1.7 dB once the kit resistors were put back, because their own capacitance was missing from the model.

## 4. Fix

The coil values, paddings, termination and shunt values and the local bank sizes were retuned together by least squares over tt, ss_cold, ff_hot and four crossings at the ends of the range (ss and ff at 1.14 V and 85 C with res and cap wcs, ss at 1.26 V and -40 C with bcs), with the kit's resistors in the model and each corner trimmed at 1.2 V and 27 C. The sparam bench on revision c7cb0c4 gives 12.50 dB at code 10 at tt, ripple 0.76 dB, and at most 1.44 dB over the sign-off corners and the corners of the range configuration.
