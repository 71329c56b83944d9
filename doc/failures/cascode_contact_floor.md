# Cascode drain to cs_drain coupling at the contact floor

## 1. Failure

The extracted gain_cell_t2 carries 3.47 fF between cs_drain and d, against an aim of about 2.5 fF, half of the 5 fF aim of gain_cell_t1. Every other wiring sum of both cells meets its aim.

## 2. Run

`signoff extract signoff/gain_cell_t2.toml gain_cell_t2` on the layout script of revision 89abdfa, as committed with this note in revision 1e899b3. The share of the bare device comes from a Magic extraction of the generated 25-finger, 4 um cascode alone, with the cell's generator parameters and each strip labelled, a scratch run not kept in the repository. Every figure in this note is from the extracted layout of that revision, which is earlier than this release.

## 3. Cause

In a multi-finger device the source and drain strips alternate at the finger pitch of 0.51 um, so their contact Metal1 faces across 0.25 um along the contact's length. The drawing cuts the contacts to two a strip (0.5 um) to shorten that run, but the generator will not cover less than 20 percent of the finger width with contacts. On the 4 um fingers that floor is 0.77 um, and the bare generated cascode alone carries 2.84 fF between its source and drain strips. The straps, pads and bar add 0.63 fF. In gain_cell_t1 the 2.5 um fingers take the two-contact length, and the sum stays at 4.83 fF.

## 4. Fix

None within the drawing. Lower coverage is refused by the generator, and narrower cascode fingers are not the schematic's. The 0.97 fF over the aim is left in the extracted netlist, where it loads the tier-2 drain node, and the sum is given in "TMA2X2 drawn gain cells", section 3.
