* ------------------------------------------------------------------
* line_in.spice   50 ohm input line, tier-1 gates
* ------------------------------------------------------------------
* Constant-k ladder at 50 ohm with about 26 GHz cut-off, ended by
* half-sections. Each gate node is a tier-1 gate padded with cmim. The
* middle node carries no gate. It is the extra section that keeps the
* delay between the tier-1 gates equal to that on the split interstage.
* Rg returns to vb1, which is decoupled at the top level, so the tier-1
* gates take their bias through the line. The end coils are tuned in
* simulation together with the other lines.

.subckt line_in input g1a g1b vb1 vss

* ------------------------------------------------------------------
* Coils
* ------------------------------------------------------------------
xl1  input  g1a    coil  l=264p
xl2  g1a    tap    coil  l=639p
xl3  tap    g1b    coil  l=639p
xl4  g1b    end    coil  l=264p

* ------------------------------------------------------------------
* Node padding
* ------------------------------------------------------------------
xc1  g1a    vss    cap_cmim  w=6.47e-6  l=6.47e-6  m=1
xc2  tap    vss    cap_cmim  w=12.73e-6  l=12.73e-6  m=1
xc3  g1b    vss    cap_cmim  w=6.47e-6  l=6.47e-6  m=1

* ------------------------------------------------------------------
* Termination Rg
* ------------------------------------------------------------------
* Rg is rsil and rppd in series. rsil alone moves -21 and +18 percent
* at -40 and 85 C, which tilts the gain by more than 1.5 dB because the
* terminations set the gain at 0.5 GHz and the lines set it at 8 GHz.
xrgs end    join   vss  rsil  w=4e-6  l=8.3e-6  m=1  b=0
xrgp join   vb1    vss  rppd  w=10e-6  l=0.71e-6  m=1  b=0

.ends line_in
