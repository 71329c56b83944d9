* gain_cell_t2 in extracted form, cascode first, nets in upper case
.SUBCKT gain_cell_t2 D G VCAS VSS
X0 D VCAS CS_DRAIN VSS sg13_lv_nmos w=50u l=0.13u ng=25
X1 CS_DRAIN G VSS VSS sg13_lv_nmos w=50u l=0.13u ng=25
X2 VCAS VSS cap_cmim w=37e-6 l=37e-6 m=1
C0 D VSS 9.1f
C1 G VSS 7.6f
.ENDS
