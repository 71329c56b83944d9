* gain_cell_t1 in extracted form with the CS gate on an unlabelled net
.subckt gain_cell_t1 d g vcas vss
X0 d vcas cs_drain vss sg13_lv_nmos w=100u l=0.13u ng=50
X1 cs_drain a_n1200_640# vss vss sg13_lv_nmos w=100u l=0.13u ng=50
C0 g vss 11.7f
.ends
