# Ripple at the capacitor corners with the gain cells extracted

## 1. Failure

With the gain cells extracted and the lines as tuned for the schematic cells, the ripple after trim reached 1.60 dB at tt, 1.2 V, 85 C with res and cap wcs, and 1.57 dB at ff, 1.26 V, 85 C, wcs, against the 1.5 dB limit. The first crossings run had already shown 1.59 dB at ff, 1.14 V, 85 C, res and cap wcs on the schematic cells.

## 2. Run

Scratch runs, not kept in the repository: direct S-parameter decks built like `benches/sparam.tcl` at eleven corners (tt at 27 C; tt at 1.2 V, -40 and 85 C with res and cap both bcs, both wcs, and opposed; ss at 1.14 V and ff at 1.26 V at both temperature ends with the passives against the transistors), each at the code that the trim procedure picks there. The gain cells were the netlists that `signoff extract` writes, with the exactly parallel fingers of each cell merged into one instance (0.001 dB from the unmerged netlist at tt). The failure is on the circuits of revision 2825dd5 and the fix on those of revision 36b13b1, which holds it. The first crossings run is `make crossings` on revision 09d10dd, with every cell from its schematic, and the 48 crossings after the fix are `make crossings` on revision d9b5fc8. Every other figure in this note is from the extracted gain cells and the schematic bias_gen. All of these revisions are earlier than this release.

## 3. Cause

The earlier tuning took the resistor corners with the capacitor corner at typical. A low cmim raises the impedance and the cut-off of every line section, which lifts the gain at 8 GHz, and the resistor corner tilts the low end ("Gain ripple at opposing resistor corners"). At res wcs with cap wcs both tilts lower the top of the band. The extracted cells also moved the node capacitances, because the schematic wire loads were removed and the wider cascodes added drain capacitance.

## 4. Fix

The coils, the padding cmim, Rg and the output shunts were retuned by a pattern search of about 900 evaluations over the eleven corners, against the worst ripple, with S11 and S22 held below -10.5 and -10 dB and the typical gain at 4 GHz held within 0.15 dB of its value before. The worst ripple over the eleven corners fell from 1.60 to 1.23 dB, and over the 48 crossings of `make crossings` on revision d9b5fc8, before the first release, it was 1.27 dB. Below about 1.23 dB the search found no step that kept the gain, so the ripple aim of 1.2 dB over the crossings is not reached.
