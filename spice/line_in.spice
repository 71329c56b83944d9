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

.subckt line_in input g1a g1b vb1 vss

* ------------------------------------------------------------------
* Coils
* ------------------------------------------------------------------
xl1  input  g1a    coil  l=317p
xl2  g1a    tap    coil  l=691p
xl3  tap    g1b    coil  l=546p
xl4  g1b    end    coil  l=305p

* ------------------------------------------------------------------
* Node padding
* ------------------------------------------------------------------
* A node with a cell wire in the top level is padded that much less.
xc1  g1a    vss    cap_cmim  w=6.03e-6  l=6.03e-6  m=1
xc2  tap    vss    cap_cmim  w=10.80e-6  l=10.80e-6  m=1
xc3  g1b    vss    cap_cmim  w=4.46e-6  l=4.46e-6  m=1

* ------------------------------------------------------------------
* Termination Rg
* ------------------------------------------------------------------
* Rg is 51 ohm, 26 percent of it rsil and the rest rppd in series.
* rsil moves -30 and +32 percent between the cold low-resistance and
* the hot high-resistance corners. The gain at 0.5 GHz follows Rg and
* the gain at 8 GHz does not, so the rsil share is kept at its floor.
xrgs end    join   vss  rsil  w=4e-6  l=6.37e-6  m=1  b=0
xrgp join   vb1    vss  rppd  w=10e-6  l=1.17e-6  m=1  b=0

.ends line_in
