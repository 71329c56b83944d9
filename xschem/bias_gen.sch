v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
bias_gen.sch   constant-gm bias with trim and enable
------------------------------------------------------------------} 0 -2000 0 0 0.4 0.4 {}
C {iopin.sym} 200 -1760 0 0 {name=p1 lab=vdd}
C {iopin.sym} 200 -1720 0 0 {name=p2 lab=vss}
C {ipin.sym} 200 -1680 0 0 {name=p3 lab=en}
C {ipin.sym} 200 -1640 0 0 {name=p4 lab=trim[3]}
C {ipin.sym} 200 -1600 0 0 {name=p5 lab=trim[2]}
C {ipin.sym} 200 -1560 0 0 {name=p6 lab=trim[1]}
C {ipin.sym} 200 -1520 0 0 {name=p7 lab=trim[0]}
C {opin.sym} 200 -1480 0 0 {name=p8 lab=vb1}
C {opin.sym} 200 -1440 0 0 {name=p9 lab=vb2}
C {opin.sym} 200 -1400 0 0 {name=p10 lab=vcas}
T {Enable and trim inverters} 140 -1240 0 0 0.45 0.45 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1100 0 0 {name=MPD l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -1130 0 1 {name=l1 lab=en}
C {lab_pin.sym} 180 -1100 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 220 -1070 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 -1100 0 1 {name=l4 lab=vss}
T {weak pull-down, about 1 uA, floating en is off} 290 -1120 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -940 0 0 {name=MENP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -970 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -940 0 0 {name=l6 lab=en}
C {lab_pin.sym} 220 -910 0 1 {name=l7 lab=en_b}
C {lab_pin.sym} 220 -940 0 1 {name=l8 lab=vdd}
T {small inverter, drives switch gates only} 290 -960 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -810 0 0 {name=MENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -840 0 1 {name=l9 lab=en_b}
C {lab_pin.sym} 180 -810 0 0 {name=l10 lab=en}
C {lab_pin.sym} 220 -780 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 220 -810 0 1 {name=l12 lab=vss}
T {small inverter, drives switch gates only} 290 -830 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -650 0 0 {name=MTP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -680 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 180 -650 0 0 {name=l14 lab=trim[3]}
C {lab_pin.sym} 220 -620 0 1 {name=l15 lab=trim_b3}
C {lab_pin.sym} 220 -650 0 1 {name=l16 lab=vdd}
T {small inverter, drives switch gates only} 290 -670 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -520 0 0 {name=MTN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -550 0 1 {name=l17 lab=trim_b3}
C {lab_pin.sym} 180 -520 0 0 {name=l18 lab=trim[3]}
C {lab_pin.sym} 220 -490 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 220 -520 0 1 {name=l20 lab=vss}
T {small inverter, drives switch gates only} 290 -540 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -350 0 0 {name=MTP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -380 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 180 -350 0 0 {name=l22 lab=trim[2]}
C {lab_pin.sym} 220 -320 0 1 {name=l23 lab=trim_b2}
C {lab_pin.sym} 220 -350 0 1 {name=l24 lab=vdd}
T {small inverter, drives switch gates only} 290 -370 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -220 0 0 {name=MTN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -250 0 1 {name=l25 lab=trim_b2}
C {lab_pin.sym} 180 -220 0 0 {name=l26 lab=trim[2]}
C {lab_pin.sym} 220 -190 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 220 -220 0 1 {name=l28 lab=vss}
T {small inverter, drives switch gates only} 290 -240 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -50 0 0 {name=MTP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -80 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 180 -50 0 0 {name=l30 lab=trim[1]}
C {lab_pin.sym} 220 -20 0 1 {name=l31 lab=trim_b1}
C {lab_pin.sym} 220 -50 0 1 {name=l32 lab=vdd}
T {small inverter, drives switch gates only} 290 -70 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 80 0 0 {name=MTN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 50 0 1 {name=l33 lab=trim_b1}
C {lab_pin.sym} 180 80 0 0 {name=l34 lab=trim[1]}
C {lab_pin.sym} 220 110 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 220 80 0 1 {name=l36 lab=vss}
T {small inverter, drives switch gates only} 290 60 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 250 0 0 {name=MTP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 180 250 0 0 {name=l38 lab=trim[0]}
C {lab_pin.sym} 220 280 0 1 {name=l39 lab=trim_b0}
C {lab_pin.sym} 220 250 0 1 {name=l40 lab=vdd}
T {small inverter, drives switch gates only} 290 230 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 380 0 0 {name=MTN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 350 0 1 {name=l41 lab=trim_b0}
C {lab_pin.sym} 180 380 0 0 {name=l42 lab=trim[0]}
C {lab_pin.sym} 220 410 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 220 380 0 1 {name=l44 lab=vss}
T {small inverter, drives switch gates only} 290 360 0 0 0.2 0.2 {layer=4}
T {Beta multiplier, K = 8} 840 -1240 0 0 0.45 0.45 {layer=8}
T {Unit pmos finger w=16u l=2u, about 7 uA, for the mirror, every DAC leg
and the start-up detector. The multiplier devices run in moderate
inversion so that MN2 and the legs stay saturated at ss, 85 C, 1.14 V.} 840 -1480 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -1100 0 0 {name=MP1 l=2u w=272u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -1130 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 880 -1100 0 0 {name=l46 lab=pbias}
C {lab_pin.sym} 920 -1070 0 1 {name=l47 lab=nbias}
C {lab_pin.sym} 920 -1100 0 1 {name=l48 lab=vdd}
T {17 unit fingers, about 120 uA} 990 -1120 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -950 0 0 {name=MP2 l=2u w=272u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -980 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 880 -950 0 0 {name=l50 lab=pbias}
C {lab_pin.sym} 920 -920 0 1 {name=l51 lab=pbias}
C {lab_pin.sym} 920 -950 0 1 {name=l52 lab=vdd}
T {matches MP1, mirror diode} 990 -970 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -800 0 0 {name=MN1 l=4u w=32u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -830 0 1 {name=l53 lab=nbias}
C {lab_pin.sym} 880 -800 0 0 {name=l54 lab=nbias}
C {lab_pin.sym} 920 -770 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 920 -800 0 1 {name=l56 lab=vss}
T {long channel, low Vth mismatch, W/L 8 for headroom} 990 -820 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -650 0 0 {name=MN2 l=4u w=256u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -680 0 1 {name=l57 lab=pbias}
C {lab_pin.sym} 880 -650 0 0 {name=l58 lab=nbias}
C {lab_pin.sym} 920 -620 0 1 {name=l59 lab=source}
C {lab_pin.sym} 920 -650 0 1 {name=l60 lab=vss}
T {K = 8 times MN1} 990 -670 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rsil.sym} 900 -500 0 0 {name=RSIL w=1u l=175u model=rsil body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -530 0 0 {name=l61 lab=source}
C {lab_pin.sym} 900 -470 0 0 {name=l62 lab=split}
T {85 percent of R, sets the temperature tracking} 990 -520 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 900 -380 0 0 {name=RPPD w=2u l=1.6u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -410 0 0 {name=l63 lab=split}
C {lab_pin.sym} 900 -350 0 0 {name=l64 lab=vss}
T {rest of R, nearly flat in temperature} 990 -400 0 0 0.2 0.2 {layer=4}
T {The supply feeds about 18 uA into R through RX, which takes twice that
from the loop, so the current falls with VDD by as much as the channel
length modulation of MP1, MN2 and the legs raises it.} 840 -300 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 900 -180 0 0 {name=RX w=0.5u l=110u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -210 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 900 -150 0 0 {name=l66 lab=rxs}
T {57 kohm, supply feed-forward} 990 -200 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -30 0 0 {name=MRX l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -60 0 1 {name=l67 lab=rxs}
C {lab_pin.sym} 880 -30 0 0 {name=l68 lab=en_b}
C {lab_pin.sym} 920 0 0 1 {name=l69 lab=source}
C {lab_pin.sym} 920 -30 0 1 {name=l70 lab=vdd}
T {opens the feed while off} 990 -50 0 0 0.2 0.2 {layer=4}
T {Enable clamps and start-up} 1640 -1240 0 0 0.45 0.45 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -1100 0 0 {name=MOFFP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -1130 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1680 -1100 0 0 {name=l76 lab=en}
C {lab_pin.sym} 1720 -1070 0 1 {name=l77 lab=pbias}
C {lab_pin.sym} 1720 -1100 0 1 {name=l78 lab=vdd}
T {holds pbias at vdd while off} 1790 -1120 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -950 0 0 {name=MOFFN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -980 0 1 {name=l79 lab=nbias}
C {lab_pin.sym} 1680 -950 0 0 {name=l80 lab=en_b}
C {lab_pin.sym} 1720 -920 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1720 -950 0 1 {name=l82 lab=vss}
T {holds nbias at vss while off} 1790 -970 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -800 0 0 {name=MSD l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -830 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1680 -800 0 0 {name=l84 lab=pbias}
C {lab_pin.sym} 1720 -770 0 1 {name=l85 lab=sense}
C {lab_pin.sym} 1720 -800 0 1 {name=l86 lab=vdd}
T {one unit finger, senses the multiplier current} 1790 -820 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -650 0 0 {name=MSW l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -680 0 1 {name=l87 lab=sense}
C {lab_pin.sym} 1680 -650 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 1720 -620 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1720 -650 0 1 {name=l90 lab=vss}
T {weak pull-down, 2 uA at most, loses to MSD once on} 1790 -670 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -500 0 0 {name=MSP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -530 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1680 -500 0 0 {name=l92 lab=sense}
C {lab_pin.sym} 1720 -470 0 1 {name=l93 lab=kmid}
C {lab_pin.sym} 1720 -500 0 1 {name=l94 lab=vdd}
T {kick = NOR(sense, en_b)} 1790 -520 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -350 0 0 {name=MSP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -380 0 1 {name=l95 lab=kmid}
C {lab_pin.sym} 1680 -350 0 0 {name=l96 lab=en_b}
C {lab_pin.sym} 1720 -320 0 1 {name=l97 lab=kick}
C {lab_pin.sym} 1720 -350 0 1 {name=l98 lab=vdd}
T {kick = NOR(sense, en_b)} 1790 -370 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -200 0 0 {name=MSN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 1 {name=l99 lab=kick}
C {lab_pin.sym} 1680 -200 0 0 {name=l100 lab=sense}
C {lab_pin.sym} 1720 -170 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1720 -200 0 1 {name=l102 lab=vss}
T {kick = NOR(sense, en_b)} 1790 -220 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -50 0 0 {name=MSN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -80 0 1 {name=l103 lab=kick}
C {lab_pin.sym} 1680 -50 0 0 {name=l104 lab=en_b}
C {lab_pin.sym} 1720 -20 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1720 -50 0 1 {name=l106 lab=vss}
T {kick = NOR(sense, en_b)} 1790 -70 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=MSI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=l107 lab=pbias}
C {lab_pin.sym} 1680 100 0 0 {name=l108 lab=kick}
C {lab_pin.sym} 1720 130 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1720 100 0 1 {name=l110 lab=vss}
T {injects into pbias while the loop is off} 1790 80 0 0 0.2 0.2 {layer=4}
T {Trim gate switches} 2440 -1240 0 0 0.45 0.45 {layer=8}
T {Each trim leg is switched at its gate, which costs no headroom.
A bit at 1 ties the leg gate to pbias, a bit at 0 ties it to vdd.} 2440 -1480 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -1100 0 0 {name=MGN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -1130 0 1 {name=l111 lab=pbias}
C {lab_pin.sym} 2480 -1100 0 0 {name=l112 lab=trim[3]}
C {lab_pin.sym} 2520 -1070 0 1 {name=l113 lab=lg3}
C {lab_pin.sym} 2520 -1100 0 1 {name=l114 lab=vss}
T {transmission gate, no DC current} 2590 -1120 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -970 0 0 {name=MGP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -1000 0 1 {name=l115 lab=lg3}
C {lab_pin.sym} 2480 -970 0 0 {name=l116 lab=trim_b3}
C {lab_pin.sym} 2520 -940 0 1 {name=l117 lab=pbias}
C {lab_pin.sym} 2520 -970 0 1 {name=l118 lab=vdd}
T {transmission gate, no DC current} 2590 -990 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -840 0 0 {name=MGU3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -870 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 2480 -840 0 0 {name=l120 lab=trim[3]}
C {lab_pin.sym} 2520 -810 0 1 {name=l121 lab=lg3}
C {lab_pin.sym} 2520 -840 0 1 {name=l122 lab=vdd}
T {turns the leg off} 2590 -860 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -670 0 0 {name=MGN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -700 0 1 {name=l123 lab=pbias}
C {lab_pin.sym} 2480 -670 0 0 {name=l124 lab=trim[2]}
C {lab_pin.sym} 2520 -640 0 1 {name=l125 lab=lg2}
C {lab_pin.sym} 2520 -670 0 1 {name=l126 lab=vss}
T {transmission gate, no DC current} 2590 -690 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -540 0 0 {name=MGP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -570 0 1 {name=l127 lab=lg2}
C {lab_pin.sym} 2480 -540 0 0 {name=l128 lab=trim_b2}
C {lab_pin.sym} 2520 -510 0 1 {name=l129 lab=pbias}
C {lab_pin.sym} 2520 -540 0 1 {name=l130 lab=vdd}
T {transmission gate, no DC current} 2590 -560 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -410 0 0 {name=MGU2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -440 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 2480 -410 0 0 {name=l132 lab=trim[2]}
C {lab_pin.sym} 2520 -380 0 1 {name=l133 lab=lg2}
C {lab_pin.sym} 2520 -410 0 1 {name=l134 lab=vdd}
T {turns the leg off} 2590 -430 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -240 0 0 {name=MGN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -270 0 1 {name=l135 lab=pbias}
C {lab_pin.sym} 2480 -240 0 0 {name=l136 lab=trim[1]}
C {lab_pin.sym} 2520 -210 0 1 {name=l137 lab=lg1}
C {lab_pin.sym} 2520 -240 0 1 {name=l138 lab=vss}
T {transmission gate, no DC current} 2590 -260 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -110 0 0 {name=MGP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -140 0 1 {name=l139 lab=lg1}
C {lab_pin.sym} 2480 -110 0 0 {name=l140 lab=trim_b1}
C {lab_pin.sym} 2520 -80 0 1 {name=l141 lab=pbias}
C {lab_pin.sym} 2520 -110 0 1 {name=l142 lab=vdd}
T {transmission gate, no DC current} 2590 -130 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 20 0 0 {name=MGU1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -10 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 2480 20 0 0 {name=l144 lab=trim[1]}
C {lab_pin.sym} 2520 50 0 1 {name=l145 lab=lg1}
C {lab_pin.sym} 2520 20 0 1 {name=l146 lab=vdd}
T {turns the leg off} 2590 0 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 190 0 0 {name=MGN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 160 0 1 {name=l147 lab=pbias}
C {lab_pin.sym} 2480 190 0 0 {name=l148 lab=trim[0]}
C {lab_pin.sym} 2520 220 0 1 {name=l149 lab=lg0}
C {lab_pin.sym} 2520 190 0 1 {name=l150 lab=vss}
T {transmission gate, no DC current} 2590 170 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 320 0 0 {name=MGP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 290 0 1 {name=l151 lab=lg0}
C {lab_pin.sym} 2480 320 0 0 {name=l152 lab=trim_b0}
C {lab_pin.sym} 2520 350 0 1 {name=l153 lab=pbias}
C {lab_pin.sym} 2520 320 0 1 {name=l154 lab=vdd}
T {transmission gate, no DC current} 2590 300 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 450 0 0 {name=MGU0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 420 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 2480 450 0 0 {name=l156 lab=trim[0]}
C {lab_pin.sym} 2520 480 0 1 {name=l157 lab=lg0}
C {lab_pin.sym} 2520 450 0 1 {name=l158 lab=vdd}
T {turns the leg off} 2590 430 0 0 0.2 0.2 {layer=4}
T {One LSB is four unit fingers, about 28 uA. The base leg is 26 LSB,
so code 8 gives 34 LSB (about 960 uA) into an eight-finger replica,
120 uA a finger, and the cell current goes as 26 + code.} 3240 -1480 0 0 0.3 0.3 {layer=4}
T {DAC and vb1 replica} 3240 -1240 0 0 0.45 0.45 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -1100 0 0 {name=MD1B l=2u w=1664u ng=104 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -1130 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 3280 -1100 0 0 {name=l160 lab=pbias}
C {lab_pin.sym} 3320 -1070 0 1 {name=l161 lab=vb1}
C {lab_pin.sym} 3320 -1100 0 1 {name=l162 lab=vdd}
T {base, 26 LSB} 3390 -1120 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -950 0 0 {name=MD13 l=2u w=512u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -980 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 3280 -950 0 0 {name=l164 lab=lg3}
C {lab_pin.sym} 3320 -920 0 1 {name=l165 lab=vb1}
C {lab_pin.sym} 3320 -950 0 1 {name=l166 lab=vdd}
T {bit 3, 8 LSB} 3390 -970 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -800 0 0 {name=MD12 l=2u w=256u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -830 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 3280 -800 0 0 {name=l168 lab=lg2}
C {lab_pin.sym} 3320 -770 0 1 {name=l169 lab=vb1}
C {lab_pin.sym} 3320 -800 0 1 {name=l170 lab=vdd}
T {bit 2, 4 LSB} 3390 -820 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -650 0 0 {name=MD11 l=2u w=128u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -680 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 3280 -650 0 0 {name=l172 lab=lg1}
C {lab_pin.sym} 3320 -620 0 1 {name=l173 lab=vb1}
C {lab_pin.sym} 3320 -650 0 1 {name=l174 lab=vdd}
T {bit 1, 2 LSB} 3390 -670 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -500 0 0 {name=MD10 l=2u w=64u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -530 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 3280 -500 0 0 {name=l176 lab=lg0}
C {lab_pin.sym} 3320 -470 0 1 {name=l177 lab=vb1}
C {lab_pin.sym} 3320 -500 0 1 {name=l178 lab=vdd}
T {bit 0, 1 LSB} 3390 -520 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -350 0 0 {name=MR1C l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -380 0 1 {name=l179 lab=vb1}
C {lab_pin.sym} 3280 -350 0 0 {name=l180 lab=vcas}
C {lab_pin.sym} 3320 -320 0 1 {name=l181 lab=rep1}
C {lab_pin.sym} 3320 -350 0 1 {name=l182 lab=vss}
T {8 fingers of 2.5u, the density of the tier-1 cascode} 3390 -370 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -200 0 0 {name=MR1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -230 0 1 {name=l183 lab=rep1}
C {lab_pin.sym} 3280 -200 0 0 {name=l184 lab=vb1}
C {lab_pin.sym} 3320 -170 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 3320 -200 0 1 {name=l186 lab=vss}
T {8 CS fingers, averages their Vth mismatch} 3390 -220 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -50 0 0 {name=MOFF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -80 0 1 {name=l187 lab=vb1}
C {lab_pin.sym} 3280 -50 0 0 {name=l188 lab=en_b}
C {lab_pin.sym} 3320 -20 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 3320 -50 0 1 {name=l190 lab=vss}
T {pulls vb1 to 0 V while off} 3390 -70 0 0 0.2 0.2 {layer=4}
T {DAC and vb2 replica} 4040 -1240 0 0 0.45 0.45 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -1100 0 0 {name=MD2B l=2u w=1664u ng=104 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4120 -1130 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 4080 -1100 0 0 {name=l194 lab=pbias}
C {lab_pin.sym} 4120 -1070 0 1 {name=l195 lab=vb2}
C {lab_pin.sym} 4120 -1100 0 1 {name=l196 lab=vdd}
T {base, 26 LSB} 4190 -1120 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -950 0 0 {name=MD23 l=2u w=512u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4120 -980 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 4080 -950 0 0 {name=l198 lab=lg3}
C {lab_pin.sym} 4120 -920 0 1 {name=l199 lab=vb2}
C {lab_pin.sym} 4120 -950 0 1 {name=l200 lab=vdd}
T {bit 3, 8 LSB} 4190 -970 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -800 0 0 {name=MD22 l=2u w=256u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4120 -830 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 4080 -800 0 0 {name=l202 lab=lg2}
C {lab_pin.sym} 4120 -770 0 1 {name=l203 lab=vb2}
C {lab_pin.sym} 4120 -800 0 1 {name=l204 lab=vdd}
T {bit 2, 4 LSB} 4190 -820 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -650 0 0 {name=MD21 l=2u w=128u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4120 -680 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 4080 -650 0 0 {name=l206 lab=lg1}
C {lab_pin.sym} 4120 -620 0 1 {name=l207 lab=vb2}
C {lab_pin.sym} 4120 -650 0 1 {name=l208 lab=vdd}
T {bit 1, 2 LSB} 4190 -670 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -500 0 0 {name=MD20 l=2u w=64u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4120 -530 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 4080 -500 0 0 {name=l210 lab=lg0}
C {lab_pin.sym} 4120 -470 0 1 {name=l211 lab=vb2}
C {lab_pin.sym} 4120 -500 0 1 {name=l212 lab=vdd}
T {bit 0, 1 LSB} 4190 -520 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 -350 0 0 {name=MR2C l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 -380 0 1 {name=l213 lab=vb2}
C {lab_pin.sym} 4080 -350 0 0 {name=l214 lab=vcas}
C {lab_pin.sym} 4120 -320 0 1 {name=l215 lab=rep2}
C {lab_pin.sym} 4120 -350 0 1 {name=l216 lab=vss}
T {8 fingers of 4u, the density of the tier-2 cascode} 4190 -370 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 -200 0 0 {name=MR2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 -230 0 1 {name=l217 lab=rep2}
C {lab_pin.sym} 4080 -200 0 0 {name=l218 lab=vb2}
C {lab_pin.sym} 4120 -170 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 4120 -200 0 1 {name=l220 lab=vss}
T {8 CS fingers, averages their Vth mismatch} 4190 -220 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 -50 0 0 {name=MOFF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 -80 0 1 {name=l221 lab=vb2}
C {lab_pin.sym} 4080 -50 0 0 {name=l222 lab=en_b}
C {lab_pin.sym} 4120 -20 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 4120 -50 0 1 {name=l224 lab=vss}
T {pulls vb2 to 0 V while off} 4190 -70 0 0 0.2 0.2 {layer=4}
T {vcas filter and clamp} 4840 -1240 0 0 0.45 0.45 {layer=8}
T {The clamp holds vcas near vb1 plus one sense Vgs, below the level at
which the replica cascodes would leave saturation. Where vcas is below
that level, as at ss and at low VDD, it follows VDD through RVC.} 4840 -1480 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rppd.sym} 4900 -1100 0 0 {name=RVC w=0.5u l=9.5u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 4900 -1130 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 4900 -1070 0 0 {name=l228 lab=vcas}
T {5 kohm, RC with CVC} 4990 -1120 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 4900 -980 0 0 {name=CVC1 model=cap_cmim w=28.5u l=28.5u m=1 spiceprefix=X}
C {lab_pin.sym} 4900 -1010 0 0 {name=l229 lab=vcas}
C {lab_pin.sym} 4900 -950 0 0 {name=l230 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5000 -980 0 0 {name=CVC2 model=cap_cmim w=28.5u l=28.5u m=1 spiceprefix=X}
C {lab_pin.sym} 5000 -1010 0 0 {name=l249 lab=vcas}
C {lab_pin.sym} 5000 -950 0 0 {name=l250 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5100 -980 0 0 {name=CVC3 model=cap_cmim w=28.5u l=28.5u m=1 spiceprefix=X}
C {lab_pin.sym} 5100 -1010 0 0 {name=l251 lab=vcas}
C {lab_pin.sym} 5100 -950 0 0 {name=l252 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5200 -980 0 0 {name=CVC4 model=cap_cmim w=28.5u l=28.5u m=1 spiceprefix=X}
C {lab_pin.sym} 5200 -1010 0 0 {name=l253 lab=vcas}
C {lab_pin.sym} 5200 -950 0 0 {name=l254 lab=vss}
T {5 pF, supply noise off the cascodes, as the
four 28.5u units of the layout} 5290 -1000 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 -700 0 0 {name=MCS l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 -730 0 1 {name=l233 lab=hold}
C {lab_pin.sym} 4880 -700 0 0 {name=l234 lab=vcas}
C {lab_pin.sym} 4920 -670 0 1 {name=l235 lab=vb1}
C {lab_pin.sym} 4920 -700 0 1 {name=l236 lab=vss}
T {sense, on above vb1 + Vgs at about 1 uA} 4990 -720 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -550 0 0 {name=MCH l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 -580 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 4880 -550 0 0 {name=l238 lab=pbias}
C {lab_pin.sym} 4920 -520 0 1 {name=l239 lab=hold}
C {lab_pin.sym} 4920 -550 0 1 {name=l240 lab=vdd}
T {load, about 1 uA} 4990 -570 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -400 0 0 {name=MCP l=0.13u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 -430 0 1 {name=l241 lab=vcas}
C {lab_pin.sym} 4880 -400 0 0 {name=l242 lab=hold}
C {lab_pin.sym} 4920 -370 0 1 {name=l243 lab=clampd}
C {lab_pin.sym} 4920 -400 0 1 {name=l244 lab=vdd}
T {pull-down, takes the RVC current} 4990 -420 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 -250 0 0 {name=MCLS l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 -280 0 1 {name=l245 lab=clampd}
C {lab_pin.sym} 4880 -250 0 0 {name=l246 lab=en}
C {lab_pin.sym} 4920 -220 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 4920 -250 0 1 {name=l248 lab=vss}
T {opens the clamp while off} 4990 -270 0 0 0.2 0.2 {layer=4}
