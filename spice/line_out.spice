* ------------------------------------------------------------------
* line_out.spice   tapered output line, tier-2 drains
* ------------------------------------------------------------------
* Sections of 100 ohm then 50 ohm for the 50 ohm port, so the tier-2
* drain currents cancel in the reverse direction. The far end is open.

.subckt line_out out1 out2 output sh1_return sh2_return vss

* ------------------------------------------------------------------
* Coils
* ------------------------------------------------------------------
xl1  out1   out2   vss  coil  l=1879p  c=54.9f      $ parasitics.tcl coil 1879e-12 -quality 15: 4 turns, 99 um, 4.5 um track
xl2  out2   output vss  coil  l=437p  c=29.8f       $ parasitics.tcl coil 437e-12 -quality 15: 2 turns, 83 um, 8.0 um track

* ------------------------------------------------------------------
* Node padding
* ------------------------------------------------------------------
* A node with a cell wire in the top level is padded that much less.
xc1  out1   vss    cap_cmim  w=5.19e-6  l=5.19e-6  m=1

* ------------------------------------------------------------------
* Drain shunts
* ------------------------------------------------------------------
* The shunts damp the open-ended ladder, which would otherwise take S22
* to 0 dB where it is a quarter wave long, and together they hold S22
* at 0.5 GHz. xr1 is rsil for the same reason as Rd on the interstage
* line. xr2 stays rppd because its loss is flat over the band, so in
* rsil it would move the gain with temperature and not the tilt.
xr1  out1   sh1_return  vss  rsil  w=2e-6  l=64.61e-6  m=1  b=0
xr2  out2   sh2_return  vss  rppd  w=4e-6  l=0.96e-6  m=1  b=0

.ends line_out
