* ------------------------------------------------------------------
* line_in.spice   50 ohm input line, tier-1 gates
* ------------------------------------------------------------------
* Ladder at 50 ohm whose first node, input, is the bottom plate of
* C_in at the top level. Each gate node is a tier-1 gate padded with
* cmim. The tap node carries no gate, and a short strap joins it to g1a
* because the coils' own capacitance leaves no room for a section
* there. Rg returns to its own bank, which ties to vb1 at the top level,
* so the tier-1 gates take their bias through the line. Coil, padding,
* termination and bank values of all three lines are tuned together in
* simulation over the process, temperature, resistor and capacitor
* corners, each coil with the capacitance of its spiral.

.subckt line_in input g1a g1b rg_return vss

* ------------------------------------------------------------------
* Coils
* ------------------------------------------------------------------
xl1  input  g1a    vss  coil  l=1139p  c=44.1f      $ parasitics.tcl coil 1139e-12 -quality 15: 3.5 turns, 89 um, 5.5 um track
xl2  g1a    tap    vss  wire  r=0.0902  l=50.4p  c=7.76f  $ 82 um TopMetal2, 10 um, parasitics.tcl wire
xl3  tap    g1b    vss  coil  l=540p  c=32.8f       $ parasitics.tcl coil 540e-12 -quality 15: 2.5 turns, 81 um, 7.5 um track
xl4  g1b    end    vss  coil  l=646p  c=35.2f       $ parasitics.tcl coil 646e-12 -quality 15: 2.5 turns, 86 um, 7.0 um track

* ------------------------------------------------------------------
* Node padding
* ------------------------------------------------------------------
* A node with a cell wire in the top level is padded that much less.
xc1  g1a    vss    cap_cmim  w=3.77e-6  l=3.77e-6  m=1
xc2  tap    vss    cap_cmim  w=1.30e-6  l=1.30e-6  m=1

* ------------------------------------------------------------------
* Termination Rg
* ------------------------------------------------------------------
* Rg is 56 ohm at tt, 23 percent of it rsil and the rest rppd in
* series. rsil moves -30 and +32 percent between the cold
* low-resistance and the hot high-resistance corners. The gain at
* 0.5 GHz follows Rg and the gain at 8 GHz does not, so the rsil share
* is kept small.
xrgs end    join   vss  rsil  w=4e-6  l=6.01e-6  m=1  b=0
xrgp join   rg_return  vss  rppd  w=10e-6  l=1.38e-6  m=1  b=0

.ends line_in
