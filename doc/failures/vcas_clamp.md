# vcas clamp too soft, and a replica cascode out of saturation under it

## 1. Failure

The first vcas clamps let vcas follow VDD at about 0.5 to 0.7 V per volt, so the replica cascode XMR1C still left saturation at ff, 85 C and 1.26 V (-26 mV). Once the clamp held, the tier-2 replica cascode XMR2C, drawn at the density of the wider tier-2 cascode, was 17 mV below saturation at ff, 1.26 V, 85 C, res wcs, while the tier-1 CS fell to 18 mV of margin at ff, 1.14 V and 85 C.

## 2. Run

Scratch runs, not kept in the repository: operating points at ff, 85 C and at tt, 27 C for clamp sizes swept, and `signoff sim` of the margins bench over the 48 crossings. They ran on drafts of the clamp between revisions 7d7caa3 and 353a245, which were never committed, with the schematic cells. The fix is in revision 353a245. The margins after it are from the margins bench over the 48 crossings on revision 4bb30d6 (gain cells extracted, bias_gen from its schematic), and the margin of the wider MR2C from the same bench on revision c2949b2 (the crossings configuration of that revision, with all three leaf cells extracted). All of these revisions are earlier than this release.

## 3. Cause

A clamp fed from VDD through a resistor or a triode pmos sees its current change by a large ratio over the supply range, and a subthreshold sense device turns that into tens of millivolts. The pull-down pmos has its gate on the sense node, which cannot fall below vb1, so it needs vcas - vb1 above its own threshold and a narrow one could not take the RVC current. A replica cascode at a lower current density has a lower Vgs - Vdsat, so it needs a lower vcas than the tier-1 replica, and holding vcas that low starved the tier-1 cells.

## 4. Fix

The clamp is a sense nmos XMCS from vcas to vb1 with a 1 uA load from pbias, and a pmos pull-down XMCP of w=24u. Both replica cascodes were first drawn at the tier-1 cascode density (20 um, eight fingers), so the tier-2 cells ran a fixed few percent above their replica, which the trim took up. The replica cascodes then kept 41 mV or more at every crossing (least at ff, 1.26 V, 85 C, res wcs), and no bias-carrying device kept less than 19.6 mV (the margins bench over the 48 crossings on revision 4bb30d6, before the first release, gain cells extracted, bias_gen from its schematic). The tier-2 replica cascode MR2C now has the tier-2 cell's density (32 um, eight fingers of 4 um), and the margins bench over the 48 crossings on revision c2949b2, before the external feeds, gives it 11.8 mV at its worst, at the same crossing. With the external feeds of this release it keeps 11.0 mV at ff, 1.26 V, 85 C, res wcs, cap bcs, the least of any bias-carrying device (margins bench over the 48 crossings on revision ecda392, whose circuits are those of 1c83adc, all three leaf cells extracted).
