# Device rows cut off from the supply trunks

## 1. Failure

A draft of bias_gen failed LVS with "33 nets in the layout, 31 in the schematic" and two unmatched layout nets, well@(6.2,58.1) with the bodies, sources and drains of the switch row's pmos and well@(6.2,34.1) with those of the control row and the gates of MPD and MSW. vss showed no error.

## 2. Run

`signoff extract signoff/bias_gen.toml bias_gen` on a draft of `layout/bias_gen.tcl`, a scratch version not kept in the repository, made between revisions ea619e1 and 7d3a5a7. The fix is in revision 7d3a5a7, the first committed drawing of bias_gen, and the KLayout pass ran on a layout between revisions 7d3a5a7 and e75af62. The figures are from those layouts, extracted, which are earlier than this release.

## 3. Cause

A trunk reaches only the tracks that cross its centre line. The vdd and vss tracks of the two device rows should reach the vdd and vss trunks at the west edge, but their ends were taken from the rule for tracks that come to the spine from the west, which ends a track 0.4 um past its trunk. At the west edge that rule points the wrong way. The vdd track began at x = 1.1 um, beside the trunk's centre line at 1.0 um instead of across it, so the trunk stopped at the array's lowest vdd bus and each row's n-well stayed a net of its own. The vss tracks missed their trunk in the same way, but Magic extracts every substrate tap onto one substrate node, so the p-taps of the rows still met vss through the substrate and LVS could not see the missing metal.

## 4. Fix

The rows' vdd and vss tracks are drawn out to the west trunks, and the spine's rule is kept for the other nets. LVS matches. A KLayout pass over the GDS, a scratch script not kept in the repository, followed Metal1 to Metal5 and their vias from the vss and vdd buses and found all 19 p-tap regions on vss metal and all 9 n-tap regions on vdd metal.
