v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
gain_cell_t2.sch   cascode gain cell, tier 2
------------------------------------------------------------} -420 -360 0 0 0.3 0.3 {}
C {opin.sym} -360 -220 0 0 {name=p1 lab=d}
C {ipin.sym} -360 -190 0 0 {name=p2 lab=g}
C {ipin.sym} -360 -160 0 0 {name=p3 lab=vcas}
C {iopin.sym} -360 -130 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=100u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p5 lab=d}
C {lab_pin.sym} -20 0 0 0 {name=p6 lab=vcas}
C {lab_pin.sym} 20 30 0 0 {name=p7 lab=cs_drain}
C {lab_pin.sym} 20 0 0 0 {name=p8 lab=vss}
T {cascode, 25 fingers of 4u, twice the CS width
for a lower gate-source drop and more CS headroom} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1 l=0.13u w=50u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=p9 lab=cs_drain}
C {lab_pin.sym} -20 200 0 0 {name=p10 lab=g}
C {lab_pin.sym} 20 230 0 0 {name=p11 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=p12 lab=vss}
T {CS, 25 fingers of 2u at 120 uA a finger
(3 mA, about 20 mS at code 8)} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1 model=cap_cmim w=18.5e-6 l=18.5e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=p13 lab=vcas}
C {lab_pin.sym} 400 30 0 0 {name=p14 lab=vss}
T {vcas AC ground, four 18.5 um units, about 2 pF, about 25 times the cascode gate load} 440 -20 0 0 0.2 0.2 {}
