* gain_cell_t1 in extracted form, CS first
.subckt gain_cell_t1 d g vcas vss
X0 cs_drain g vss vss sg13_lv_nmos w=100u l=0.13u ng=50
+ ad=13.6p as=15.2p pd=0.1m ps=0.12m
X1 D VCAS CS_DRAIN VSS SG13_LV_NMOS w=100u l=0.13u ng=50
+ ad=13.6p as=13.6p
+ pd=0.1m ps=0.1m
C0 d vss 14.2f
C1 g vss 11.7f
C2 cs_drain vss 5.3f
C3 vcas vss 2.1f
X2 vcas vss cap_cmim w=52e-6 l=52e-6 m=1
.ends
