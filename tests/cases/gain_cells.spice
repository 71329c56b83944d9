* two gain cells, one as netlisted and one as extracted
.subckt gain_cell_t1 d g vcas vss
XM2 d vcas cs_drain vss sg13_lv_nmos w=100u l=0.13u ng=50 m=1
XM1 cs_drain g vss vss sg13_lv_nmos w=100u l=0.13u ng=50 m=1
XC1 vcas vss cap_cmim w=26e-6 l=26e-6 m=4
.ends gain_cell_t1
.subckt gain_cell_t2 d g vcas vss
X0 cs_drain g vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X1 cs_drain vcas d vss sg13_lv_nmos ad=0.38p pd=2.38u
+ as=0.38p ps=2.38u w=2u l=0.13u
X2 vss g cs_drain vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X3 vcas vss cap_cmim l=18.5u w=18.5u
Cw0 cs_drain g 6e-15
.ends gain_cell_t2
