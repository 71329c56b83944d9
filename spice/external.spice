* ------------------------------------------------------------------
* external.spice   pad, bond wire and external choke of a feed pin
* ------------------------------------------------------------------
* Not part of the IP. Every bench hangs one on each feed pin, with the
* choke's far end on the board supply ahead of the bench's own vdd feed.

.subckt external_choke pin supply vss l=1u
.param dcr = 3
.param x   = {2 * 3.14159265 * 4e9 * l}

* Route from the core's pin to the pad, 100 um TopMetal2 10 um wide
xroute pin    pad    vss  wire  r=0.11  l=65.2p  c=9.47f
xpad   pad    vss    cparasitic  c=100f
Lbond  pad    bond   1n
Rbond  bond   part   0.1

* Board land and the choke's end, which ring with the bond wire at
* 20 GHz. A larger land brings that resonance into the band.
Cland  part   vss    60f

* Broadband choke, Q = 10 at 4 GHz through a parallel resistor so that
* the loss does not drop the feed DC
Lpart  part   inner  {l}
Rdcr   inner  supply {dcr}
Rcore  part   supply {10 * x}
.ends external_choke
