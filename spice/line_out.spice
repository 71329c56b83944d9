* ------------------------------------------------------------------
* line_out.spice   tapered output line, tier-2 drains
* ------------------------------------------------------------------
* Sections of 100 ohm then 50 ohm for the 50 ohm port, so the tier-2
* drain currents cancel in the reverse direction. The far end is open.

.subckt line_out out1 out2 output vdd vss

* ------------------------------------------------------------------
* Coils
* ------------------------------------------------------------------
xl1  out1   out2   coil  l=1971p
xl2  out2   output coil  l=757p

* ------------------------------------------------------------------
* Node padding
* ------------------------------------------------------------------
* A node with a cell wire in the top level is padded that much less.
xc1  out1   vss    cap_cmim  w=1.26e-6  l=1.26e-6  m=1
xc2  out2   vss    cap_cmim  w=3.65e-6  l=3.65e-6  m=1

* ------------------------------------------------------------------
* Drain shunts
* ------------------------------------------------------------------
* The shunts damp the open-ended ladder, which would otherwise take S22
* to 0 dB where it is a quarter wave long, and together they hold S22
* at 0.5 GHz. xr1 is rsil for the same reason as Rd on the interstage
* line. xr2 stays rppd because its loss is flat over the band, so in
* rsil it would move the gain with temperature and not the tilt.
xr1  out1   vdd    vss  rsil  w=2e-6  l=71.47e-6  m=1  b=0
xr2  out2   vdd    vss  rppd  w=4e-6  l=1.60e-6  m=1  b=0

.ends line_out
