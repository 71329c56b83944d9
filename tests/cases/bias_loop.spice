* bias_gen pieces for the loop-break tests, schematic and extracted forms
.subckt bias_gen vdd vss en vb1
XMN1 nbias nbias vss vss sg13_lv_nmos w=32u l=4u ng=2 m=1
XMN2 pbias nbias source vss sg13_lv_nmos w=256u l=4u ng=16 m=1
XMP2 pbias pbias vdd vdd sg13_lv_pmos w=272u l=2u ng=17 m=1
XRSIL source vss vss rsil w=1u l=175u m=1 b=0
.ends bias_gen

.subckt bias_gen_extracted vdd vss en vb1
X0 source nbias pbias vss sg13_lv_nmos ad=2.4p pd=16.6u as=2.4p
+ ps=16.6u w=16u l=4u
X1 pbias nbias source vss sg13_lv_nmos ad=2.4p pd=16.6u as=2.4p ps=16.6u w=16u l=4u
X2 nbias nbias vss vss sg13_lv_nmos w=16u l=4u
X3 vss nbias vss vss sg13_lv_nmos w=16u l=4u
C0 nbias vss 12f
.ends bias_gen_extracted
