* gain_cell_t1 in extracted form with a device line short of a net
.subckt gain_cell_t1 d g vcas vss
X0 cs_drain g vss vss sg13_lv_nmos w=100u l=0.13u ng=50
X1 d vcas cs_drain sg13_lv_nmos w=100u l=0.13u ng=50
.ends
