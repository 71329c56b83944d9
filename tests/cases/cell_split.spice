* gain_cell_t1 in extracted form, CS in three parallel devices and the
* cascode in two
.subckt gain_cell_t1 d g vcas vss
X0 cs_drain g vss vss sg13_lv_nmos w=40u l=0.13u ng=20
X1 d vcas cs_drain vss sg13_lv_nmos w=60u l=0.13u
+ ng=30
X2 Cs_Drain G Vss Vss sg13_lv_nmos w=40u l=0.13u ng=20
X3 d Vcas cs_drain vss sg13_lv_nmos w=40u l=0.13u ng=20
X4 cs_drain g
+ vss vss sg13_lv_nmos w=20u l=0.13u ng=10
C0 d vss 14.2f
C1 g vss 11.7f
.ends
