# Decoupling bottom plates cut off by a narrow vss bus

## 1. Failure

A draft of gain_cell_t2 with a vss bus 2 um wide failed LVS: "6 nets in the layout, 5 in the schematic; in the layout, port vss lacks 1 cap_cmim bottom plate".

## 2. Run

`signoff extract signoff/gain_cell_t2.toml gain_cell_t2` on a draft of `layout/gain_cell_t2.tcl`, a scratch version not kept in the repository, made between revisions 1a76498 and 89abdfa. The fix is in revision 89abdfa. The figures are from the layout of that draft, extracted, which is earlier than this release.

## 3. Cause

The Metal5 that ties the cmim bottom plates to vss reaches the bus through Via4 rows between the Metal4 plate under the bus and the Metal5 tie. The rows run from 0.2 um above the bus's lower edge up to y = -2.1 um. With a 2 um bus the lower edge is at -2.35 um, the rows were 0.05 um high and Magic drew no cut, so the bottom plates were left on a net of their own.

## 4. Fix

Only the d bus is narrowed in gain_cell_t2 (2.5 um). The vss bus stays 4 um wide in both cells, which keeps the Via4 rows and the vcas riser at the positions the earlier drawing had passed DRC with. vss capacitance does not load a line node.
