# Cells starved of current in the core's resistance extraction

## 1. Failure

With the core extracted with wire resistance, the amplifier at tt and code 10 drew 3.4 to 10.5 mA where the leaf cells draw 21.1 mA, and the cells' sources sat up to 254 mV above vss. The LVS of the same layout matched.

## 2. Run

`signoff extract` of a scratch configuration of the core with `parasitics = "rc"`, then an operating point of the sparam deck of the tt run at code 10 with the extracted core in a scratch top level, on drafts of `layout/tma_core.tcl` before revision 578c143. The resistance of each cell's vss was read from the extracted netlist with a scratch script: 475 ohm from a tier-1 CS source to the vss port at first, against 28 ohm in the leaf cell extracted alone.

## 3. Cause

vss leaves the core in pieces, each at the edge nearest its current, and the configuration declares them joined by the ground ring. The cells and bias_gen tie to the substrate through their tap rings, so the extraction takes all of them for one net and attaches the vss port at one label only. Each cell's current then reached the port through the substrate ties, at kilohms. The pieces that do not touch the substrate, the banks' bottom plates, were attached each at its own label. LVS does not see this, because the substrate joins the pieces as a net.

## 4. Fix

The cells and bias_gen share a metal vss: each tier-1 cell's vss bus runs west and down Metal4 to the input band, the tier-2 cells' run down Metal4 under their own decoupling and join each other, and TopMetal2 runs round the east end of the interstage band and along the foot of tier 1 to bias_gen's vss bus. The port label sits on tier-1b's strap. With resistance extracted, the amplifier then drew 14.4 mA with sources up to 41 mV above vss, so the drop was cut but not removed. The core is extracted with capacitance only from revision 578c143, where the joined pieces are one node (pending row core_wire_resistance).
