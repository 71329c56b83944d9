* ------------------------------------------------------------------
* line_out.spice   tapered output line, tier-2 drains
* ------------------------------------------------------------------
* Sections of 100 ohm then 50 ohm for the 50 ohm port, so the tier-2
* drain currents cancel in the reverse direction. The far end is open.
* Coil and padding values are tuned from the constant-k values in
* simulation for flat gain at 27, -40 and 85 C.

.subckt line_out out1 out2 output vdd vss

* ------------------------------------------------------------------
* Coils
* ------------------------------------------------------------------
xl1  out1   out2   coil  l=1496p
xl2  out2   output coil  l=639p

* ------------------------------------------------------------------
* Node padding
* ------------------------------------------------------------------
xc1  out1   vss    cap_cmim  w=5.54e-6  l=5.54e-6  m=1
xc2  out2   vss    cap_cmim  w=8.67e-6  l=8.67e-6  m=1

* ------------------------------------------------------------------
* Drain shunts
* ------------------------------------------------------------------
* The rppd shunts damp the open-ended ladder, which would otherwise
* take S22 to 0 dB where it is a quarter wave long. Each is about twice
* its section impedance, so it acts as line loss and not as a
* termination.
xr1  out1   vdd    vss  rppd  w=4e-6  l=2.5e-6  m=1  b=0
xr2  out2   vdd    vss  rppd  w=4e-6  l=2.5e-6  m=1  b=0

.ends line_out
