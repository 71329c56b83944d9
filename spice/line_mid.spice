* ------------------------------------------------------------------
* line_mid.spice   tapered interstage line, tier-2 gate coupling
* ------------------------------------------------------------------
* Sections of 100 ohm then 50 ohm near the input line's cut-off, so the
* tier-1 drain currents add forward only. A tier-1 drain and a tier-2
* gate overfill one 122 fF node, so the tier-1a drain (mid1) and the
* tier-2a gate (tap) sit on separate 100 ohm nodes. The line ends by a
* half-section into Ri at the feed node, the feed_mid pin, where the
* external choke brings the tier-1 DC from the supply.

.subckt line_mid mid1 mid2 feed g2a g2b vb2 ri_return rd_return vss

* ------------------------------------------------------------------
* Coils
* ------------------------------------------------------------------
xl1  mid1   tap    vss  coil  l=4011p  c=74.7f      $ parasitics.tcl coil 4011e-12 -quality 15: 6 turns, 104 um, 3.0 um track
xl2  tap    mid2   vss  coil  l=2835p  c=63.5f      $ parasitics.tcl coil 2835e-12 -quality 15: 5 turns, 100 um, 3.5 um track
xl3  mid2   feed   vss  coil  l=826p  c=37.5f       $ parasitics.tcl coil 826e-12 -quality 15: 3 turns, 84 um, 6.0 um track

* ------------------------------------------------------------------
* Node padding
* ------------------------------------------------------------------
* The coils' own capacitance fills mid1 and tap, and leaves a little
* room at mid2.
xc3  mid2   vss    cap_cmim  w=1.51e-6  l=1.51e-6  m=1

* ------------------------------------------------------------------
* Termination Ri
* ------------------------------------------------------------------
* Ri is 51 ohm at tt, 16 percent of it rsil, for the same reason as
* Rg.
xris feed   join   vss  rsil  w=4e-6  l=3.48e-6  m=1  b=0
xrip join   ri_return  vss  rppd  w=10e-6  l=1.37e-6  m=1  b=0

* ------------------------------------------------------------------
* Open-end damping
* ------------------------------------------------------------------
* The open end returns every reverse wave that a termination error
* launches, and Rd at mid1 absorbs part of it. Rd is rsil on purpose.
* Where rsil is low, Rd takes more of the 8 GHz gain than of the
* 0.5 GHz gain, which offsets part of the tilt that Rg and Ri give.
xrd  mid1   rd_return  vss  rsil  w=2e-6  l=107.43e-6  m=1  b=0

* ------------------------------------------------------------------
* Tier-2 gate coupling and bias
* ------------------------------------------------------------------
* Cc keeps kc above 0.95, with its bottom plate on the gate side, off
* the line. The rhigh gate resistors stay above 100 kohm at every
* corner so that their noise stays off the line.
xcca tap    g2a    cap_cmim  w=27e-6  l=27e-6  m=2
xccb mid2   g2b    cap_cmim  w=27e-6  l=27e-6  m=2
xpca g2a    vss    cparasitic  c=17f        $ Cc bottom plates, parasitics.tcl plate
xpcb g2b    vss    cparasitic  c=17f
xrba g2a    vb2    vss  rhigh  w=0.5e-6  l=50e-6  m=1  b=0
xrbb g2b    vb2    vss  rhigh  w=0.5e-6  l=50e-6  m=1  b=0

.ends line_mid
