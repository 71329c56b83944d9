* ------------------------------------------------------------------
* tma2x2.spice   TMA2X2 top level
* ------------------------------------------------------------------
* The gain cells and bias_gen come from their own netlists, which the
* deck that uses this file must provide. feed_mid and feed_out take
* external chokes to the supply. Wire values come from
* scripts/parasitics.tcl (wire LENGTH WIDTH LAYER), coil capacitances
* from scripts/parasitics.tcl (coil L), on the routes of TMA2X2 core
* floorplan, section 2.

.include spice/passives.spice
.include spice/line_in.spice
.include spice/line_mid.spice
.include spice/line_out.spice

.subckt tma2x2 rf_in rf_out en trim[3] trim[2] trim[1] trim[0] vdd vss feed_mid feed_out

* ------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------
xbias  vdd vss en trim[3] trim[2] trim[1] trim[0] vb1 vb2 vcas_bias bias_gen

* ------------------------------------------------------------------
* Input port
* ------------------------------------------------------------------
* The bottom plate of C_in sits on the line side, about one node of the
* 50 ohm line, so the port coil ahead of the capacitor makes it the
* line's first node.
xwin   rf_in  lead_in  vss  wire  r=0.055  l=26.0p  c=4.73f    $ 50 um TopMetal2, 10 um
xlin   lead_in cin_top vss  coil  l=577p  c=32.6f   $ parasitics.tcl coil 577e-12 -quality 15: 2.5 turns, 81 um, 7.0 um track
xcin   cin_top input  cap_cmim  w=29.8e-6  l=29.8e-6  m=45
xpin   input  vss     cparasitic  c=463f                     $ C_in bottom plate

* ------------------------------------------------------------------
* Input line and tier 1
* ------------------------------------------------------------------
xin    input  g1a_line  g1b_line  rg_return  vss  line_in
xwg1a  g1a_line  g1a  vss  wire  r=0.45  l=58.7p  c=6.88f      $ 75 um TopMetal1, 3 um
xwg1b  g1b_line  g1b  vss  wire  r=0.45  l=58.7p  c=6.88f      $ 75 um TopMetal1, 3 um
xt1a   mid1   g1a  vcas  vss  gain_cell_t1
xt1b   mid2   g1b  vcas  vss  gain_cell_t1

* Rg's local bank and its route to bias_gen
xwrg   rg_return rg_bank vss wire r=0.036  l=7.4p  c=2.63f        $ 20 um TopMetal1, 10 um
xdrg   rg_bank vss  cap_cmim  w=29.0e-6  l=29.0e-6  m=6
xwvb1  rg_bank vb1  vss  wire  r=9.24  l=236p  c=16.0f       $ 210 um Metal4, 2 um

* ------------------------------------------------------------------
* Interstage line and tier 2
* ------------------------------------------------------------------
xwm1   mid1   mid1_line  vss  wire  r=0.15  l=14.2p  c=2.29f   $ 25 um TopMetal1, 3 um
xwm2   mid2   mid2_line  vss  wire  r=0.15  l=14.2p  c=2.29f   $ 25 um TopMetal1, 3 um
xmid   mid1_line  mid2_line  feed_mid  g2a_line  g2b_line  vb2  ri_return  rd_return  vss  line_mid
xwg2a  g2a_line  g2a  vss  wire  r=0.36  l=44.4p  c=5.50f      $ 60 um TopMetal1, 3 um
xwg2b  g2b_line  g2b  vss  wire  r=0.36  l=44.4p  c=5.50f      $ 60 um TopMetal1, 3 um
xt2a   out1   g2a  vcas  vss  gain_cell_t2
xt2b   out2   g2b  vcas  vss  gain_cell_t2

* ------------------------------------------------------------------
* Output line and port
* ------------------------------------------------------------------
* The feed_out pad and the bottom plate of C_out each load a node of
* their own, so the line goes on through two more coils to the port.
xwo1   out1   out1_line  vss  wire  r=0.15  l=14.2p  c=2.29f   $ 25 um TopMetal1, 3 um
xwo2   out2   out2_line  vss  wire  r=0.15  l=14.2p  c=2.29f   $ 25 um TopMetal1, 3 um
xout   out1_line  out2_line  output  sh1_return  sh2_return  vss  line_out
xwfo   output feed_out vss  wire  r=0.11  l=65.2p  c=9.47f    $ 100 um TopMetal2, 10 um, to the core pin
xlo3   output cout_plate vss  coil  l=983p  c=39.9f $ parasitics.tcl coil 983e-12 -quality 15: 3 turns, 88 um, 5.5 um track
xcout  cout_top cout_plate cap_cmim  w=29.8e-6  l=29.8e-6  m=45
xpout  cout_plate vss  cparasitic  c=463f                      $ C_out bottom plate
xlout  cout_top lead_out vss coil l=772p  c=37.8f   $ parasitics.tcl coil 772e-12 -quality 15: 3 turns, 84 um, 6.5 um track
xwout  lead_out rf_out vss  wire  r=0.055  l=26.0p  c=4.73f     $ 50 um TopMetal2, 10 um

* ------------------------------------------------------------------
* Local decoupling of the vdd returns
* ------------------------------------------------------------------
* Each bank sits beside its resistor. A bank and the inductance of its
* strap from the supply ring would ring inside the band, so each strap
* carries an rsil of about sqrt(L/C) in series, which damps it. The
* returns carry only tens of uA of DC.
xwri   ri_return  ri_bank  vss  wire  r=0.036  l=7.4p  c=2.63f    $ 20 um TopMetal1, 10 um
xdri   ri_bank vss  cap_cmim  w=29.0e-6  l=29.0e-6  m=18
xsri   vdd ri_strap vss  wire  r=0.11  l=65.2p  c=9.47f          $ 100 um TopMetal2, 10 um
xdmri  ri_strap ri_bank vss  rsil  w=10e-6  l=2.9e-6  m=1  b=0

xwrd   rd_return  rd_bank  vss  wire  r=0.036  l=7.4p  c=2.63f    $ 20 um TopMetal1, 10 um
xdrd   rd_bank vss  cap_cmim  w=29.0e-6  l=29.0e-6  m=14
xsrd   vdd rd_strap vss  wire  r=0.66  l=604p  c=56.8f           $ 600 um TopMetal2, 10 um
xdmrd  rd_strap rd_bank vss  rsil  w=4e-6  l=4.5e-6  m=1  b=0

xwsh1  sh1_return sh1_bank vss wire r=0.036  l=7.4p  c=2.63f     $ 20 um TopMetal1, 10 um
xdsh1  sh1_bank vss cap_cmim  w=29.0e-6  l=29.0e-6  m=6
xssh1  vdd sh1_strap vss  wire  r=0.88  l=851p  c=75.7f          $ 800 um TopMetal2, 10 um
xdmsh1 sh1_strap sh1_bank vss rsil  w=4e-6  l=5.3e-6  m=1  b=0

xwsh2  sh2_return sh2_bank vss wire r=0.036  l=7.4p  c=2.63f     $ 20 um TopMetal1, 10 um
xdsh2  sh2_bank vss cap_cmim  w=29.0e-6  l=29.0e-6  m=4
xssh2  vdd sh2_strap vss  wire  r=0.715  l=664p  c=61.5f         $ 650 um TopMetal2, 10 um
xdmsh2 sh2_strap sh2_bank vss rsil  w=4e-6  l=4.6e-6  m=1  b=0

* ------------------------------------------------------------------
* Supply and bias decoupling
* ------------------------------------------------------------------
xdvb1  vb1    vss   cap_cmim  w=30e-6  l=30e-6  m=33
xdvdd  vdd    vss   cap_cmim  w=30e-6  l=30e-6  m=33

* The package and board feed, about 1 nH, rings with the direct
* decoupling near 0.8 GHz, inside the band. A larger bank behind a
* series rppd damps that resonance.
xdvddb vdd    vddamp  vss  rppd  w=20e-6  l=0.3e-6  m=1  b=0
xdvddc vddamp vss   cap_cmim  w=30e-6  l=30e-6  m=163

* The cells hold only a few pF on vcas, which is 80 ohm at 0.5 GHz and
* lifts the cascode gates off ground at the low end of the band.
xdvcas vcas_bias vss  cap_cmim  w=30e-6  l=30e-6  m=33
xwcas  vcas_bias vcas vss  wire  r=39.2  l=1.26n  c=67.7f       $ 890 um Metal4, 2 um, spine and branches

* ------------------------------------------------------------------
* Bias wires
* ------------------------------------------------------------------
xwvb2  vb2    vss   cparasitic  c=22.8f     $ 300 um Metal4, to the tier-2 gate resistors, no RF current
xwvdd  vdd    vss   cparasitic  c=142f      $ 1500 um TopMetal2, supply ring around the core

.ends tma2x2
