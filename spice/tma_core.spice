* ------------------------------------------------------------------
* tma_core.spice   TMA2X2 drawn core, cells and passives
* ------------------------------------------------------------------
* Devices only, as layout/tma_core.tcl draws them. The coils, the feed
* chokes and the supply ring lie outside the core, so each line node is
* split into one port for every branch that enters the core, and the
* top level puts the inductance of that branch's drawn wire between the
* line node and the port. vdd is drawn in two pieces, at bias_gen and at
* the supply banks, which the ring joins.

.subckt tma_core cin_top input g1a tap_in g1b rg
+ mid1 rd cc_a mid2 cc_b ri ri_strap rd_strap
+ out1 sh1 out2 sh2 sh1_strap sh2_strap cout_plate cout_top
+ en trim[3] trim[2] trim[1] trim[0] vdd vss

* ------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------
xbias  vdd vss en trim[3] trim[2] trim[1] trim[0] vb1 vb2 vcas bias_gen
xdvb1  vb1    vss     cap_cmim  w=30e-6    l=30e-6    m=33

* vcas and the supply are decoupled by thin-oxide nMOS, which holds the
* core's MIM area under the deck's MIM.gR. A unit is 757 fF.
xdvcas vss vcas   vss vss  sg13_lv_nmos  w=80u  l=0.75u  ng=8  m=57    $ 44.6 pF

* ------------------------------------------------------------------
* Input port and tier 1
* ------------------------------------------------------------------
xcin   cin_top input  cap_cmim  w=29.8e-6  l=29.8e-6  m=45
xc1    g1a    vss     cap_cmim  w=3.77e-6  l=3.77e-6  m=1
xc2    tap_in vss     cap_cmim  w=1.30e-6  l=1.30e-6  m=1
xt1a   mid1   g1a  vcas vss  gain_cell_t1
xt1b   mid2   g1b  vcas vss  gain_cell_t1

* Rg, 23 percent rsil, and its bank. The 9.24 ohm between Rg's bank and
* the vb1 bank sets the termination at the low end of the band, so it is
* an rppd rather than the length of a route.
xrgs   rg     rg_join  vss  rsil  w=4e-6   l=6.01e-6   m=1  b=0
xrgp   rg_join rg_bank vss  rppd  w=10e-6  l=1.38e-6   m=1  b=0
xdrg   rg_bank vss    cap_cmim  w=29.0e-6  l=29.0e-6  m=6
xrvb1  rg_bank vb1    vss  rppd  w=21.65e-6 l=0.5e-6   m=1  b=0   $ 9.24 ohm

* ------------------------------------------------------------------
* Interstage and tier 2
* ------------------------------------------------------------------
xc3    mid2   vss     cap_cmim  w=1.51e-6  l=1.51e-6  m=1
xcca   cc_a   g2a     cap_cmim  w=27e-6    l=27e-6    m=2
xccb   cc_b   g2b     cap_cmim  w=27e-6    l=27e-6    m=2
xrba   g2a    vb2  vss  rhigh  w=0.5e-6  l=50e-6  m=1  b=0
xrbb   g2b    vb2  vss  rhigh  w=0.5e-6  l=50e-6  m=1  b=0
xt2a   out1   g2a  vcas vss  gain_cell_t2
xt2b   out2   g2b  vcas vss  gain_cell_t2

* Ri, 16 percent rsil, and Rd, each with its bank and strap damper
xris   ri     ri_join  vss  rsil  w=4e-6   l=3.48e-6   m=1  b=0
xrip   ri_join ri_bank vss  rppd  w=10e-6  l=1.37e-6   m=1  b=0
xdri   ri_bank vss    cap_cmim  w=29.0e-6  l=29.0e-6  m=18
xdmri  ri_strap ri_bank vss rsil  w=10e-6  l=2.9e-6    m=1  b=0

xrd    rd     rd_bank  vss  rsil  w=2e-6   l=107.43e-6 m=1  b=0
xdrd   rd_bank vss    cap_cmim  w=29.0e-6  l=29.0e-6  m=14
xdmrd  rd_strap rd_bank vss rsil  w=4e-6   l=4.5e-6    m=1  b=0

* ------------------------------------------------------------------
* Output line shunts and port
* ------------------------------------------------------------------
xco1   out1   vss     cap_cmim  w=5.19e-6  l=5.19e-6  m=1

xr1    sh1    sh1_bank vss  rsil  w=2e-6   l=64.61e-6  m=1  b=0
xdsh1  sh1_bank vss   cap_cmim  w=29.0e-6  l=29.0e-6  m=6
xdmsh1 sh1_strap sh1_bank vss rsil w=4e-6  l=5.3e-6    m=1  b=0

xr2    sh2    sh2_bank vss  rppd  w=4e-6   l=0.96e-6   m=1  b=0
xdsh2  sh2_bank vss   cap_cmim  w=29.0e-6  l=29.0e-6  m=4
xdmsh2 sh2_strap sh2_bank vss rsil w=4e-6  l=4.6e-6    m=1  b=0

xcout  cout_top cout_plate cap_cmim  w=29.8e-6  l=29.8e-6  m=45

* ------------------------------------------------------------------
* Supply decoupling
* ------------------------------------------------------------------
xdvdd  vss vdd    vss vss  sg13_lv_nmos  w=80u  l=0.75u  ng=8  m=57    $ 44.6 pF
xdvddb vdd    vddamp  vss  rppd  w=27e-6  l=0.5e-6   m=1  b=0   $ 7.4 ohm, the deck's shortest rppd
xdvddc vss vddamp vss vss  sg13_lv_nmos  w=80u  l=0.75u  ng=8  m=280   $ 220 pF

.ends tma_core
