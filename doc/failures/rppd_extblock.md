# rppd resistors without EXTBlock

## 1. Failure

The first complete draft of bias_gen failed LVS with "the resistor at (214.55,75.68) has no EXTBlock (111/0), so it is no device" and "rppd: 0 in the layout, 3 in the schematic". With EXTBlock added around the resistors' GatPoly, it failed in the same words, and the extracted netlist held rppd pieces of l=0.43u and w=0.25u instead of RPPD, RX and RVC.

## 2. Run

`signoff extract signoff/bias_gen.toml bias_gen` on drafts of `layout/bias_gen.tcl`, scratch versions not kept in the repository, made between revisions ea619e1 and 7d3a5a7, and `build/signoff/bias_gen.extract.bias_gen/cells/bias_gen/flat.spice` read after each. The fix is in revision 7d3a5a7, the first committed drawing of bias_gen. The figures are from the layouts of those drafts, extracted, which are earlier than this release.

## 3. Cause

Magic writes the kit's rppd without its EXTBlock layer, and Magic's GDS input takes poly as rppd only where EXTBlock, SalBlock and pSD all cover it. The first fix drew the block around GatPoly (5/0) only. Magic draws the rppd body on the POLYRES layer (128/0) and only the heads on GatPoly, so the block covered the heads and the ends of the body, and each of these became a short resistor of its own.

## 4. Fix

`scripts/extblock.py` runs in KLayout after Magic in `make layout`. It draws EXTBlock in each cell that holds SalBlock, so that the block stays with the resistor's own cell, 0.18 um around the union of GatPoly and POLYRES, as the kit's own rppd cell does, and closes gaps under 0.4 um between the strips of RX. It stops with an error when it finds no rppd. LVS matches and the kit's deck reports no EXTB or Rppd error.
