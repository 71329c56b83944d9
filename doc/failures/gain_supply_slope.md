# Gain moving with the supply

## 1. Failure

At tt and 27 C with the trim code held, the first-stage amplifier gave 11.39, 11.90 and 12.30 dB at 4 GHz at 1.14, 1.2 and 1.26 V, 7.6 dB per volt. At ss, 1.26 V and -40 C with res and cap bcs it reached 13.42 dB.

## 2. Run

Scratch runs, not kept in the repository: operating points and a one-point `.sp` at 4 GHz of the whole amplifier at 1.14, 1.2 and 1.26 V, first with bias_gen, then with ideal sources in its place (a fixed vb1, and ideal currents into the replicas). They ran on the circuits of revision 7d7caa3, before the fix of revision 353a245, and the replica current after the fix on those of revision 353a245, all with the schematic cells. The crossings of section 4 are from `make crossings` on revision d9b5fc8, with the gain cells extracted and bias_gen from its schematic. These revisions are all earlier than this release. Section 5 names its own runs.

## 3. Cause

Two parts add. The bias current rose 4 percent over the supply range, from the channel length modulation of MP1, MN2 and the DAC legs, whose drains follow VDD while the mirror diode does not. With ideal currents the gain still rose 0.59 dB, because the CS drain sits one cascode Vgs below vcas, and vcas was VDD. Near the saturation edge the CS gm at a fixed current rose 1.8 percent, and the share of the signal current lost in the CS output conductance fell by about as much.

## 4. Fix

- A feed-forward resistor RX (57 kohm rppd) injects a supply-proportional current into the multiplier resistor. Each ampere injected takes about two from the loop, which cancels most of the rise of the bias current (tt, 27 C, code 8: the replica current rises 1.0 percent from 1.14 to 1.26 V, against 4.0 percent before).
- The vcas clamp (bias_gen.sch, vcas filter and clamp) holds vcas below VDD where the replica cascodes would leave saturation, so at tt and ff the CS drain no longer follows the supply above about 1.15 V.
- The cell cascodes are wider ("Gain cells in triode at ss, 85 C and 1.14 V"), which moves the CS further from the saturation edge.

Over the 48 crossings of the design as it stood on revision d9b5fc8 (`make crossings`, gain cells extracted, bias_gen from its schematic) the gain at 4 GHz moves 0.25 to 0.56 dB from 1.14 to 1.26 V at tt and ff, and 0.96 to 1.14 dB at ss with res bcs, where the clamp stays open and the CS sits nearest the saturation edge. The aim of 0.3 dB is not reached there.

## 5. With the external feeds

The aim of 0.3 dB was missed again with the feeds and lines of the second release. Over the 120 sparam crossings (`make crossings` on revision 001bdc7, all three leaf cells extracted; "TMA2X2 corner crossings", section 6) the gain at 4 GHz moves +0.39 to +0.60 dB from 1.14 to 1.26 V at tt and ff, and up to +1.09 dB at ss with res bcs.

Cause, from scratch operating points at 27 C with the code held (extracted cells, the circuits of revision 1c83adc): at ss the vcas clamp is open, so vcas follows VDD one for one, and the tier-1 CS Vds - Vdsat runs from 60 mV at 1.14 V to 168 mV at 1.26 V while its output conductance falls by 30 percent. At tt and ff the clamp moves vcas by about 0.3 V per volt.

Tried, scratch runs only, neither kept: RX at half its length (the supply change at ss with res and cap bcs from 0.92 to 0.58 dB, at tt from 0.40 to 0.17 dB, at ff from 0.32 to -0.05 dB), and a second feed-forward resistor from vcas (0.68 dB at ss). No fix is in this release. The next step needs more CS drain headroom at ss, with the lines retuned.
