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
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -920 0 0 {name=MENP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -950 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 220 -890 0 1 {name=l6 lab=en_b}
C {lab_pin.sym} 180 -920 0 0 {name=l7 lab=en}
C {lab_pin.sym} 220 -920 0 1 {name=l8 lab=vdd}
T {small inverter, drives switch gates only} 290 -940 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -790 0 0 {name=MENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -820 0 1 {name=l9 lab=en_b}
C {lab_pin.sym} 180 -790 0 0 {name=l10 lab=en}
C {lab_pin.sym} 220 -760 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 220 -790 0 1 {name=l12 lab=vss}
T {small inverter, drives switch gates only} 290 -810 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -610 0 0 {name=MTP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -640 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 220 -580 0 1 {name=l14 lab=trim_b3}
C {lab_pin.sym} 180 -610 0 0 {name=l15 lab=trim[3]}
C {lab_pin.sym} 220 -610 0 1 {name=l16 lab=vdd}
T {small inverter, drives switch gates only} 290 -630 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -480 0 0 {name=MTN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -510 0 1 {name=l17 lab=trim_b3}
C {lab_pin.sym} 180 -480 0 0 {name=l18 lab=trim[3]}
C {lab_pin.sym} 220 -450 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 220 -480 0 1 {name=l20 lab=vss}
T {small inverter, drives switch gates only} 290 -500 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MTP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 220 -270 0 1 {name=l22 lab=trim_b2}
C {lab_pin.sym} 180 -300 0 0 {name=l23 lab=trim[2]}
C {lab_pin.sym} 220 -300 0 1 {name=l24 lab=vdd}
T {small inverter, drives switch gates only} 290 -320 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -170 0 0 {name=MTN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -200 0 1 {name=l25 lab=trim_b2}
C {lab_pin.sym} 180 -170 0 0 {name=l26 lab=trim[2]}
C {lab_pin.sym} 220 -140 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 220 -170 0 1 {name=l28 lab=vss}
T {small inverter, drives switch gates only} 290 -190 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 10 0 0 {name=MTP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -20 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 220 40 0 1 {name=l30 lab=trim_b1}
C {lab_pin.sym} 180 10 0 0 {name=l31 lab=trim[1]}
C {lab_pin.sym} 220 10 0 1 {name=l32 lab=vdd}
T {small inverter, drives switch gates only} 290 -10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 140 0 0 {name=MTN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 110 0 1 {name=l33 lab=trim_b1}
C {lab_pin.sym} 180 140 0 0 {name=l34 lab=trim[1]}
C {lab_pin.sym} 220 170 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 220 140 0 1 {name=l36 lab=vss}
T {small inverter, drives switch gates only} 290 120 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 320 0 0 {name=MTP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 220 350 0 1 {name=l38 lab=trim_b0}
C {lab_pin.sym} 180 320 0 0 {name=l39 lab=trim[0]}
C {lab_pin.sym} 220 320 0 1 {name=l40 lab=vdd}
T {small inverter, drives switch gates only} 290 300 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 450 0 0 {name=MTN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 420 0 1 {name=l41 lab=trim_b0}
C {lab_pin.sym} 180 450 0 0 {name=l42 lab=trim[0]}
C {lab_pin.sym} 220 480 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 220 450 0 1 {name=l44 lab=vss}
T {small inverter, drives switch gates only} 290 430 0 0 0.2 0.2 {layer=4}
T {Beta multiplier, K = 8} 840 -1240 0 0 0.45 0.45 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -1100 0 0 {name=MP1 l=2u w=68u ng=34 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -1130 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 920 -1070 0 1 {name=l46 lab=nbias}
C {lab_pin.sym} 880 -1100 0 0 {name=l47 lab=pbias}
C {lab_pin.sym} 920 -1100 0 1 {name=l48 lab=vdd}
T {34 DAC unit fingers, 120 uA} 990 -1120 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -940 0 0 {name=MP2 l=2u w=68u ng=34 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -970 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 920 -910 0 1 {name=l50 lab=pbias}
C {lab_pin.sym} 880 -940 0 0 {name=l51 lab=pbias}
C {lab_pin.sym} 920 -940 0 1 {name=l52 lab=vdd}
T {matches MP1, mirror diode} 990 -960 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -780 0 0 {name=MN1 l=4u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -810 0 1 {name=l53 lab=nbias}
C {lab_pin.sym} 880 -780 0 0 {name=l54 lab=nbias}
C {lab_pin.sym} 920 -750 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 920 -780 0 1 {name=l56 lab=vss}
T {long channel, low Vth mismatch and DIBL} 990 -800 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -620 0 0 {name=MN2 l=4u w=128u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -650 0 1 {name=l57 lab=pbias}
C {lab_pin.sym} 880 -620 0 0 {name=l58 lab=nbias}
C {lab_pin.sym} 920 -590 0 1 {name=l59 lab=source}
C {lab_pin.sym} 920 -620 0 1 {name=l60 lab=vss}
T {K = 8 times MN1} 990 -640 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rsil.sym} 900 -460 0 0 {name=RSIL w=1u l=260u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -490 0 0 {name=l61 lab=source}
C {lab_pin.sym} 900 -430 0 0 {name=l62 lab=split}
T {88 percent of R, sets the temperature tracking} 990 -480 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 900 -340 0 0 {name=RPPD w=2u l=1.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -370 0 0 {name=l63 lab=split}
C {lab_pin.sym} 900 -310 0 0 {name=l64 lab=vss}
T {rest of R, nearly flat in temperature} 990 -360 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 900 -200 0 0 {name=CP1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 900 -230 0 0 {name=l65 lab=pbias}
C {lab_pin.sym} 900 -170 0 0 {name=l66 lab=vss}
T {pbias wire across both DACs} 990 -220 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 900 -100 0 0 {name=CP2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 -130 0 0 {name=l67 lab=nbias}
C {lab_pin.sym} 900 -70 0 0 {name=l68 lab=vss}
T {nbias wire} 990 -120 0 0 0.2 0.2 {layer=4}
T {Enable switches and start-up} 840 -40 0 0 0.45 0.45 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=MOFFP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 920 130 0 1 {name=l70 lab=pbias}
C {lab_pin.sym} 880 100 0 0 {name=l71 lab=en}
C {lab_pin.sym} 920 100 0 1 {name=l72 lab=vdd}
T {holds pbias at vdd while off} 990 80 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=MOFFN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l73 lab=nbias}
C {lab_pin.sym} 880 260 0 0 {name=l74 lab=en_b}
C {lab_pin.sym} 920 290 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 920 260 0 1 {name=l76 lab=vss}
T {holds nbias at vss while off} 990 240 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 440 0 0 {name=MSP l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 410 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 920 470 0 1 {name=l78 lab=kick}
C {lab_pin.sym} 880 440 0 0 {name=l79 lab=en_b}
C {lab_pin.sym} 920 440 0 1 {name=l80 lab=vdd}
T {weak pull-up, loses to MSS once nbias is up} 990 420 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MSS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l81 lab=kick}
C {lab_pin.sym} 880 600 0 0 {name=l82 lab=nbias}
C {lab_pin.sym} 920 630 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l84 lab=vss}
T {senses nbias, strong against MSP} 990 580 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 760 0 0 {name=MSK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 730 0 1 {name=l85 lab=kick}
C {lab_pin.sym} 880 760 0 0 {name=l86 lab=en_b}
C {lab_pin.sym} 920 790 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 920 760 0 1 {name=l88 lab=vss}
T {clears kick while off} 990 740 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 920 0 0 {name=MSI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 890 0 1 {name=l89 lab=pbias}
C {lab_pin.sym} 880 920 0 0 {name=l90 lab=kick}
C {lab_pin.sym} 920 950 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 920 920 0 1 {name=l92 lab=vss}
T {injects into pbias while the loop is off} 990 900 0 0 0.2 0.2 {layer=4}
T {Trim DAC and vb1 replica} 1640 -1240 0 0 0.45 0.45 {layer=8}
T {One LSB is eight pmos fingers of w=2u l=2u, 3.53 uA each.
The base leg is 26 LSB, so code 8 gives 34 LSB (960 uA)
into the eight-finger replica, 120 uA a finger,
and the cell current goes as 26 + code.} 1640 -1480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -1100 0 0 {name=MD1B l=2u w=416u ng=208 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -1130 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1720 -1070 0 1 {name=l94 lab=leg1b}
C {lab_pin.sym} 1680 -1100 0 0 {name=l95 lab=pbias}
C {lab_pin.sym} 1720 -1100 0 1 {name=l96 lab=vdd}
T {base, 26 LSB} 1790 -1120 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -940 0 0 {name=MS1B l=0.13u w=104u ng=208 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -970 0 1 {name=l97 lab=leg1b}
C {lab_pin.sym} 1720 -910 0 1 {name=l98 lab=vb1}
C {lab_pin.sym} 1680 -940 0 0 {name=l99 lab=en_b}
C {lab_pin.sym} 1720 -940 0 1 {name=l100 lab=vdd}
T {switch scaled with the leg, equal drop} 1790 -960 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -760 0 0 {name=MD13 l=2u w=128u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -790 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1720 -730 0 1 {name=l102 lab=leg13}
C {lab_pin.sym} 1680 -760 0 0 {name=l103 lab=pbias}
C {lab_pin.sym} 1720 -760 0 1 {name=l104 lab=vdd}
T {bit 3, 8 LSB} 1790 -780 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -600 0 0 {name=MS13 l=0.13u w=32u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -630 0 1 {name=l105 lab=leg13}
C {lab_pin.sym} 1720 -570 0 1 {name=l106 lab=vb1}
C {lab_pin.sym} 1680 -600 0 0 {name=l107 lab=trim_b3}
C {lab_pin.sym} 1720 -600 0 1 {name=l108 lab=vdd}
T {switch scaled with the leg, equal drop} 1790 -620 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -420 0 0 {name=MD12 l=2u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -450 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1720 -390 0 1 {name=l110 lab=leg12}
C {lab_pin.sym} 1680 -420 0 0 {name=l111 lab=pbias}
C {lab_pin.sym} 1720 -420 0 1 {name=l112 lab=vdd}
T {bit 2, 4 LSB} 1790 -440 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -260 0 0 {name=MS12 l=0.13u w=16u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -290 0 1 {name=l113 lab=leg12}
C {lab_pin.sym} 1720 -230 0 1 {name=l114 lab=vb1}
C {lab_pin.sym} 1680 -260 0 0 {name=l115 lab=trim_b2}
C {lab_pin.sym} 1720 -260 0 1 {name=l116 lab=vdd}
T {switch scaled with the leg, equal drop} 1790 -280 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -80 0 0 {name=MD11 l=2u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -110 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1720 -50 0 1 {name=l118 lab=leg11}
C {lab_pin.sym} 1680 -80 0 0 {name=l119 lab=pbias}
C {lab_pin.sym} 1720 -80 0 1 {name=l120 lab=vdd}
T {bit 1, 2 LSB} 1790 -100 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 80 0 0 {name=MS11 l=0.13u w=8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 50 0 1 {name=l121 lab=leg11}
C {lab_pin.sym} 1720 110 0 1 {name=l122 lab=vb1}
C {lab_pin.sym} 1680 80 0 0 {name=l123 lab=trim_b1}
C {lab_pin.sym} 1720 80 0 1 {name=l124 lab=vdd}
T {switch scaled with the leg, equal drop} 1790 60 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 260 0 0 {name=MD10 l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 230 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 1720 290 0 1 {name=l126 lab=leg10}
C {lab_pin.sym} 1680 260 0 0 {name=l127 lab=pbias}
C {lab_pin.sym} 1720 260 0 1 {name=l128 lab=vdd}
T {bit 0, 1 LSB} 1790 240 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 420 0 0 {name=MS10 l=0.13u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 390 0 1 {name=l129 lab=leg10}
C {lab_pin.sym} 1720 450 0 1 {name=l130 lab=vb1}
C {lab_pin.sym} 1680 420 0 0 {name=l131 lab=trim_b0}
C {lab_pin.sym} 1720 420 0 1 {name=l132 lab=vdd}
T {switch scaled with the leg, equal drop} 1790 400 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 600 0 0 {name=MR1C l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 570 0 1 {name=l133 lab=vb1}
C {lab_pin.sym} 1680 600 0 0 {name=l134 lab=vcas}
C {lab_pin.sym} 1720 630 0 1 {name=l135 lab=rep1}
C {lab_pin.sym} 1720 600 0 1 {name=l136 lab=vss}
T {8 cascode fingers, as in the cell} 1790 580 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 760 0 0 {name=MR1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 730 0 1 {name=l137 lab=rep1}
C {lab_pin.sym} 1680 760 0 0 {name=l138 lab=vb1}
C {lab_pin.sym} 1720 790 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1720 760 0 1 {name=l140 lab=vss}
T {8 CS fingers, averages their Vth mismatch} 1790 740 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 920 0 0 {name=MOFF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 890 0 1 {name=l141 lab=vb1}
C {lab_pin.sym} 1680 920 0 0 {name=l142 lab=en_b}
C {lab_pin.sym} 1720 950 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1720 920 0 1 {name=l144 lab=vss}
T {pulls vb1 to 0 V while off} 1790 900 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 1700 1060 0 0 {name=CP3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1700 1030 0 0 {name=l145 lab=vb1}
C {lab_pin.sym} 1700 1090 0 0 {name=l146 lab=vss}
T {vb1 wire} 1790 1040 0 0 0.2 0.2 {layer=4}
T {Trim DAC and vb2 replica} 2440 -1240 0 0 0.45 0.45 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -1100 0 0 {name=MD2B l=2u w=416u ng=208 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -1130 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 2520 -1070 0 1 {name=l148 lab=leg2b}
C {lab_pin.sym} 2480 -1100 0 0 {name=l149 lab=pbias}
C {lab_pin.sym} 2520 -1100 0 1 {name=l150 lab=vdd}
T {base, 26 LSB} 2590 -1120 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -940 0 0 {name=MS2B l=0.13u w=104u ng=208 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -970 0 1 {name=l151 lab=leg2b}
C {lab_pin.sym} 2520 -910 0 1 {name=l152 lab=vb2}
C {lab_pin.sym} 2480 -940 0 0 {name=l153 lab=en_b}
C {lab_pin.sym} 2520 -940 0 1 {name=l154 lab=vdd}
T {switch scaled with the leg, equal drop} 2590 -960 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -760 0 0 {name=MD23 l=2u w=128u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -790 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 2520 -730 0 1 {name=l156 lab=leg23}
C {lab_pin.sym} 2480 -760 0 0 {name=l157 lab=pbias}
C {lab_pin.sym} 2520 -760 0 1 {name=l158 lab=vdd}
T {bit 3, 8 LSB} 2590 -780 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -600 0 0 {name=MS23 l=0.13u w=32u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -630 0 1 {name=l159 lab=leg23}
C {lab_pin.sym} 2520 -570 0 1 {name=l160 lab=vb2}
C {lab_pin.sym} 2480 -600 0 0 {name=l161 lab=trim_b3}
C {lab_pin.sym} 2520 -600 0 1 {name=l162 lab=vdd}
T {switch scaled with the leg, equal drop} 2590 -620 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -420 0 0 {name=MD22 l=2u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -450 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 2520 -390 0 1 {name=l164 lab=leg22}
C {lab_pin.sym} 2480 -420 0 0 {name=l165 lab=pbias}
C {lab_pin.sym} 2520 -420 0 1 {name=l166 lab=vdd}
T {bit 2, 4 LSB} 2590 -440 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -260 0 0 {name=MS22 l=0.13u w=16u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -290 0 1 {name=l167 lab=leg22}
C {lab_pin.sym} 2520 -230 0 1 {name=l168 lab=vb2}
C {lab_pin.sym} 2480 -260 0 0 {name=l169 lab=trim_b2}
C {lab_pin.sym} 2520 -260 0 1 {name=l170 lab=vdd}
T {switch scaled with the leg, equal drop} 2590 -280 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -80 0 0 {name=MD21 l=2u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -110 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 2520 -50 0 1 {name=l172 lab=leg21}
C {lab_pin.sym} 2480 -80 0 0 {name=l173 lab=pbias}
C {lab_pin.sym} 2520 -80 0 1 {name=l174 lab=vdd}
T {bit 1, 2 LSB} 2590 -100 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 80 0 0 {name=MS21 l=0.13u w=8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 50 0 1 {name=l175 lab=leg21}
C {lab_pin.sym} 2520 110 0 1 {name=l176 lab=vb2}
C {lab_pin.sym} 2480 80 0 0 {name=l177 lab=trim_b1}
C {lab_pin.sym} 2520 80 0 1 {name=l178 lab=vdd}
T {switch scaled with the leg, equal drop} 2590 60 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 260 0 0 {name=MD20 l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 230 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 2520 290 0 1 {name=l180 lab=leg20}
C {lab_pin.sym} 2480 260 0 0 {name=l181 lab=pbias}
C {lab_pin.sym} 2520 260 0 1 {name=l182 lab=vdd}
T {bit 0, 1 LSB} 2590 240 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 420 0 0 {name=MS20 l=0.13u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 390 0 1 {name=l183 lab=leg20}
C {lab_pin.sym} 2520 450 0 1 {name=l184 lab=vb2}
C {lab_pin.sym} 2480 420 0 0 {name=l185 lab=trim_b0}
C {lab_pin.sym} 2520 420 0 1 {name=l186 lab=vdd}
T {switch scaled with the leg, equal drop} 2590 400 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 600 0 0 {name=MR2C l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 570 0 1 {name=l187 lab=vb2}
C {lab_pin.sym} 2480 600 0 0 {name=l188 lab=vcas}
C {lab_pin.sym} 2520 630 0 1 {name=l189 lab=rep2}
C {lab_pin.sym} 2520 600 0 1 {name=l190 lab=vss}
T {8 cascode fingers, as in the cell} 2590 580 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 760 0 0 {name=MR2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 730 0 1 {name=l191 lab=rep2}
C {lab_pin.sym} 2480 760 0 0 {name=l192 lab=vb2}
C {lab_pin.sym} 2520 790 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 2520 760 0 1 {name=l194 lab=vss}
T {8 CS fingers, averages their Vth mismatch} 2590 740 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 920 0 0 {name=MOFF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 890 0 1 {name=l195 lab=vb2}
C {lab_pin.sym} 2480 920 0 0 {name=l196 lab=en_b}
C {lab_pin.sym} 2520 950 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 2520 920 0 1 {name=l198 lab=vss}
T {pulls vb2 to 0 V while off} 2590 900 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 2500 1060 0 0 {name=CP4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2500 1030 0 0 {name=l199 lab=vb2}
C {lab_pin.sym} 2500 1090 0 0 {name=l200 lab=vss}
T {vb2 wire} 2590 1040 0 0 0.2 0.2 {layer=4}
T {vcas filter} 3240 -1240 0 0 0.45 0.45 {layer=8}
C {sg13g2_pr/rppd.sym} 3300 -1100 0 0 {name=RVC w=0.5u l=9.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 -1130 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 3300 -1070 0 0 {name=l202 lab=vcas}
T {5 kohm, RC with CVC} 3390 -1120 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 3300 -960 0 0 {name=CVC model=cap_cmim w=57u l=57u m=1 spiceprefix=X}
C {lab_pin.sym} 3300 -990 0 0 {name=l203 lab=vcas}
C {lab_pin.sym} 3300 -930 0 0 {name=l204 lab=vss}
T {5 pF, supply noise off the cascodes} 3390 -980 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 3300 -840 0 0 {name=CP5 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 3300 -870 0 0 {name=l205 lab=vcas}
C {lab_pin.sym} 3300 -810 0 0 {name=l206 lab=vss}
T {vcas wire to four cells} 3390 -860 0 0 0.2 0.2 {layer=4}
