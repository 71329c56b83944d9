* gain_cell_t1 as Magic extracts it, one device a finger, with drain and
* source exchanged on every other finger
.subckt gain_cell_t1 d g vcas vss
X0 cs_drain vcas d vss sg13_lv_nmos w=2.5u l=0.13u
X1 vss g cs_drain vss sg13_lv_nmos w=2u l=0.13u
X2 d vcas cs_drain vss sg13_lv_nmos w=2.5u l=0.13u
X3 cs_drain g vss vss sg13_lv_nmos w=2u l=0.13u
C0 cs_drain d 4.8f
.ends
