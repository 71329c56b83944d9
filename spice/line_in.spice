* ------------------------------------------------------------------
* line_in.spice   50 ohm input line, tier-1 gates
* ------------------------------------------------------------------
* Constant-k ladder at 50 ohm with about 26 GHz cut-off, ended by
* half-sections. Each gate node is a tier-1 gate padded with cmim. The
* middle node carries no gate. It is the extra section that keeps the
* delay between the tier-1 gates equal to that on the split interstage.
* Rg returns to vb1, which is decoupled at the top level, so the tier-1
* gates take their bias through the line. Coil and padding values of
* all three lines are tuned together in simulation over the process,
* temperature and resistor corners.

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

* ------------------------------------------------------------------
* Termination Rg
* ------------------------------------------------------------------
* Rg is 51 ohm, 26 percent of it rsil and the rest rppd in series.
* rsil moves -30 and +32 percent between the cold low-resistance and
* the hot high-resistance corners. The gain at 0.5 GHz follows Rg and
* the gain at 8 GHz does not, so the rsil share is kept at its floor.
xrgs end    join   vss  rsil  w=4e-6  l=6.01e-6  m=1  b=0
xrgp join   rg_return  vss  rppd  w=10e-6  l=1.38e-6  m=1  b=0

xc2  tap   vss    cap_cmim  w=1.30e-6  l=1.30e-6  m=1
.ends line_in
