* ------------------------------------------------------------------
* tma2x2.spice   TMA2X2 top level
* ------------------------------------------------------------------
* The gain cells and bias_gen come from their own netlists, which the
* deck that uses this file must provide.

.include spice/passives.spice
.include spice/line_in.spice
.include spice/line_mid.spice
.include spice/line_out.spice

.subckt tma2x2 rf_in rf_out en trim[3] trim[2] trim[1] trim[0] vdd vss

* ------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------
xbias  vdd vss en trim[3] trim[2] trim[1] trim[0] vb1 vb2 vcas bias_gen

* ------------------------------------------------------------------
* Input line and tier 1
* ------------------------------------------------------------------
xcin   rf_in  input  cap_cmim  w=57.7e-6  l=57.7e-6  m=4
xin    input  g1a  g1b  vb1  vss  line_in
xt1a   mid1   g1a  vcas  vss  gain_cell_t1
xt1b   mid2   g1b  vcas  vss  gain_cell_t1

* ------------------------------------------------------------------
* Interstage line and tier 2
* ------------------------------------------------------------------
xmid   mid1   mid2  feed  g2a  g2b  vb2  vdd  vss  line_mid
xfeed  feed   vdd   choke  l=80n
xt2a   out1   g2a  vcas  vss  gain_cell_t2
xt2b   out2   g2b  vcas  vss  gain_cell_t2

* ------------------------------------------------------------------
* Output line
* ------------------------------------------------------------------
xout   out1   out2  output  vdd  vss  line_out
xload  output vdd   choke  l=40n
xcout  output rf_out  cap_cmim  w=57.7e-6  l=57.7e-6  m=4

* ------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------
xdvb1  vb1    vss   cap_cmim  w=70e-6  l=70e-6  m=6
xdvdd  vdd    vss   cap_cmim  w=70e-6  l=70e-6  m=6

* The package and board feed, about 1 nH, rings with the direct
* decoupling near 0.8 GHz, inside the band. A larger bank behind a
* series rppd damps that resonance.
xdvddb vdd    vddamp  vss  rppd  w=20e-6  l=0.3e-6  m=1  b=0
xdvddc vddamp vss   cap_cmim  w=70e-6  l=70e-6  m=30

* The cells hold only a few pF on vcas, which is 80 ohm at 0.5 GHz and
* lifts the cascode gates off ground at the low end of the band.
xdvcas vcas   vss   cap_cmim  w=70e-6  l=70e-6  m=6

* ------------------------------------------------------------------
* Wires between the cells
* ------------------------------------------------------------------
* Estimated from the routes of TMA2X2 core floorplan, section 2, at the
* kit's capacitance to substrate per um: TopMetal1 3 um wide 91.7 aF,
* Metal4 2 um wide 76.1 aF, TopMetal2 10 um wide 94.7 aF.
xwg1a  g1a    vss   cparasitic  c=6.88f     $ 75 um TopMetal1, gate over the cell's vcas cmim
xwg1b  g1b    vss   cparasitic  c=6.88f     $ 75 um TopMetal1
xwm1   mid1   vss   cparasitic  c=2.29f     $ 25 um TopMetal1, drain bus to interstage node
xwm2   mid2   vss   cparasitic  c=2.29f     $ 25 um TopMetal1
xwg2a  g2a    vss   cparasitic  c=5.50f     $ 60 um TopMetal1, Cc to the gate over the cmim
xwg2b  g2b    vss   cparasitic  c=5.50f     $ 60 um TopMetal1
xwo1   out1   vss   cparasitic  c=2.29f     $ 25 um TopMetal1, drain bus to output node
xwo2   out2   vss   cparasitic  c=2.29f     $ 25 um TopMetal1
xwcas  vcas   vss   cparasitic  c=67.7f     $ 890 um Metal4, spine and branches to the four cells
xwvb1  vb1    vss   cparasitic  c=16.0f     $ 210 um Metal4, to Rg at the input line's end
xwvb2  vb2    vss   cparasitic  c=22.8f     $ 300 um Metal4, to the tier-2 gate resistors
xwvdd  vdd    vss   cparasitic  c=142f      $ 1500 um TopMetal2, supply bus around the core

.ends tma2x2
