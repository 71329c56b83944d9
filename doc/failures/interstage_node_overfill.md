# Interstage node over its capacitance budget

## 1. Failure

A 100 ohm interstage node holds 122 fF at 26 GHz cut-off. The tier-1 drain with its wire load (80 fF) and the tier-2 gate with its wire load, seen through Cc (89 fF), come to about 169 fF.

## 2. Run

Scratch run, not kept in the repository: AC characterization of one tier-1 and one tier-2 cell at tt, 1.2 V and 27 C with the drain held at 1.05 V. The gate capacitance was 170 fF (tier 1) and 85 fF (tier 2), the drain capacitance 68 and 34 fF. It ran on the cells of the first cut before revision f5ef31c was committed, and that revision holds the split interstage of the fix. Every figure in this note is from the schematic cells, earlier than this release.

## 3. Cause

The sizes are fixed at 50 and 25 fingers of 2 um for the bias replica, so the cells cannot shrink to fit the node.

## 4. Fix

The tier-1a drain (mid1) and the tier-2a gate (tap) sit on separate 100 ohm nodes with one more section between them, as in the split interstage of Distributed Amplification in CMOS, figure 4.3. The input line has a matching extra section whose node holds a 245 fF cmim, so the delay between the tier-1 gates equals that between their drains.
