# Resistance extraction of the core too large to simulate

## 1. Failure

Extracted with `parasitics = "rc"`, the core held 106,531 resistors, 46,138 of them on the net of the damped supply bank and 33,638 on vss, with values up to 1e15 ohm. One operating point of the core's own bench took about five minutes. Before the nMOS decoupling went in, the sparam deck of the tt run took 66 s with the core in a scratch top level, against 3.9 s with the leaf cells.

## 2. Run

`signoff sim signoff/tma_core.toml tma_core --corner tt` and `signoff extract` with `parasitics = "rc"` in the configuration, on the working tree before revision 578c143, and the sparam deck of the tt run with the extracted core in a scratch top level. The counts were read from the extracted netlist. The figures are from the extracted layout of that draft.

## 3. Cause

Magic's resistance extraction meshes every net it extracts, down to each finger of every device. The nMOS decoupling has 3152 fingers, and the net of each unit's plates and gate straps becomes a mesh of its own.

## 4. Fix

The core is extracted with capacitance only, as the leaf cells are. The one resistance of the routes that sets a figure, the 9.24 ohm between Rg's bank and the vb1 bank, is a drawn rppd from revision c510f9a. The rest of the wires' resistance is not extracted, and `signoff/pending` keeps that open (core_wire_resistance). Scratch runs bound its effect: with the in-core wires' resistance of the estimates set to 1 mohm, S21 at 8 GHz rose 0.030 dB and the ripple 0.091 dB.
