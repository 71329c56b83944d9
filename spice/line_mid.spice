* ------------------------------------------------------------------
* line_mid.spice   tapered interstage line, tier-2 gate coupling
* ------------------------------------------------------------------
* Sections of 100 ohm then 50 ohm near the input line's cut-off, so the
* tier-1 drain currents add forward only. A tier-1 drain and a tier-2
* gate overfill one 122 fF node, so the tier-1a drain (mid1) and the
* tier-2a gate (tap) sit on separate 100 ohm nodes. The line ends by a
* half-section into Ri at the feed node, where the feed choke at the
* top level brings the tier-1 DC from VDD.

.subckt line_mid mid1 mid2 feed g2a g2b vb2 vdd vss

* ------------------------------------------------------------------
* Coils
* ------------------------------------------------------------------
xl1  mid1   tap    coil  l=2944p
xl2  tap    mid2   coil  l=1097p
xl3  mid2   feed   coil  l=211p

* ------------------------------------------------------------------
* Node padding
* ------------------------------------------------------------------
* A node with a cell wire in the top level is padded that much less.
xc1  mid1   vss    cap_cmim  w=3.75e-6  l=3.75e-6  m=1
xc2  tap    vss    cap_cmim  w=3.76e-6  l=3.76e-6  m=1
xc3  mid2   vss    cap_cmim  w=2.56e-6  l=2.56e-6  m=1

* ------------------------------------------------------------------
* Termination Ri
* ------------------------------------------------------------------
* Ri is 57 ohm, 26 percent of it rsil, for the same reason as Rg.
xris feed   join   vss  rsil  w=4e-6  l=7.24e-6  m=1  b=0
xrip join   vdd    vss  rppd  w=10e-6  l=1.36e-6  m=1  b=0

* ------------------------------------------------------------------
* Open-end damping
* ------------------------------------------------------------------
* The open end returns every reverse wave that a termination error
* launches, and Rd at mid1 absorbs part of it. Rd is rsil on purpose.
* Where rsil is low, Rd takes more of the 8 GHz gain than of the
* 0.5 GHz gain, which offsets part of the tilt that Rg and Ri give.
xrd  mid1   vdd    vss  rsil  w=2e-6  l=98.56e-6  m=1  b=0

* ------------------------------------------------------------------
* Tier-2 gate coupling and bias
* ------------------------------------------------------------------
* Cc keeps kc above 0.95. The rhigh gate resistors stay above 100 kohm
* at every corner so that their noise stays off the line.
xcca tap    g2a    cap_cmim  w=38e-6  l=38e-6  m=1
xccb mid2   g2b    cap_cmim  w=38e-6  l=38e-6  m=1
xrba g2a    vb2    vss  rhigh  w=0.5e-6  l=50e-6  m=1  b=0
xrbb g2b    vb2    vss  rhigh  w=0.5e-6  l=50e-6  m=1  b=0

.ends line_mid
