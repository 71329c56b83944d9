* two levels with a continuation line
.subckt line_in a b vss
xlg0 a m coil l=0.3n
xrg m b vss rsil w=2u
+ l=14u b=0 m=1
.ends line_in
.subckt tma2x2 rf_in rf_out vdd vss
xlin rf_in g1 vss line_in
xt1a mid1 g1 vcas vss gain_cell_t1
XBIAS vdd vss vb1 bias_gen
.ends tma2x2
