v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -180 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -160 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 -140 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -120 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -400 -100 0 0 {name=p6 lab=vbp}
C {devices/ipin.sym} -400 -80 0 0 {name=p7 lab=vbpc}
C {devices/ipin.sym} -400 -60 0 0 {name=p8 lab=vbnc}
C {devices/ipin.sym} -400 -40 0 0 {name=p9 lab=vbn}
C {devices/ipin.sym} -400 -20 0 0 {name=p10 lab=p1}
C {devices/ipin.sym} -400 0 0 0 {name=p11 lab=p1b}
C {devices/ipin.sym} -400 20 0 0 {name=p12 lab=p2}
C {devices/ipin.sym} -400 40 0 0 {name=p13 lab=p2b}
C {devices/iopin.sym} -400 60 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -400 80 0 0 {name=p15 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=280u ng=70 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l17 lab=vbp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l18 lab=ts}
C {devices/lab_pin.sym} 20 0 0 0 {name=l19 lab=vdd}
T {tail, 198 uA at tt, 135 uA at ss} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=0.5u w=60u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l20 lab=ts}
C {devices/lab_pin.sym} 280 0 0 0 {name=l21 lab=inp}
C {devices/lab_pin.sym} 320 30 0 0 {name=l22 lab=fn}
C {devices/lab_pin.sym} 320 0 0 0 {name=l23 lab=ts}
T {30 um2 each, noise and settling} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=0.5u w=60u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l24 lab=ts}
C {devices/lab_pin.sym} 580 0 0 0 {name=l25 lab=inn}
C {devices/lab_pin.sym} 620 30 0 0 {name=l26 lab=fp}
C {devices/lab_pin.sym} 620 0 0 0 {name=l27 lab=ts}
T {30 um2 each, noise and settling} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 l=1u w=720u ng=180 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l28 lab=dp}
C {devices/lab_pin.sym} 880 0 0 0 {name=l29 lab=cmc}
C {devices/lab_pin.sym} 920 30 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l31 lab=vss}
T {folding sink, near the vbn diode density} 940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M5 l=1u w=720u ng=180 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l32 lab=dn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l33 lab=cmc}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l35 lab=vss}
T {folding sink, near the vbn diode density} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M6 l=1u w=150u ng=38 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l36 lab=outp}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l37 lab=vbnc}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l38 lab=fp}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l39 lab=vss}
T {NMOS cascode, density of the vbnc diode} 1540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M7 l=1u w=150u ng=38 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l40 lab=outn}
C {devices/lab_pin.sym} -20 260 0 0 {name=l41 lab=vbnc}
C {devices/lab_pin.sym} 20 290 0 0 {name=l42 lab=fn}
C {devices/lab_pin.sym} 20 260 0 0 {name=l43 lab=vss}
T {NMOS cascode, density of the vbnc diode} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=M8 l=1u w=140u ng=35 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 280 260 0 0 {name=l45 lab=vbp}
C {devices/lab_pin.sym} 320 290 0 0 {name=l46 lab=tp}
C {devices/lab_pin.sym} 320 260 0 0 {name=l47 lab=vdd}
T {top source, half the tail} 340 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=M9 l=1u w=140u ng=35 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 580 260 0 0 {name=l49 lab=vbp}
C {devices/lab_pin.sym} 620 290 0 0 {name=l50 lab=tn}
C {devices/lab_pin.sym} 620 260 0 0 {name=l51 lab=vdd}
T {top source, half the tail} 640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 260 0 0 {name=M10 l=0.7u w=154u ng=39 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 0 {name=l52 lab=tp}
C {devices/lab_pin.sym} 880 260 0 0 {name=l53 lab=vbpc}
C {devices/lab_pin.sym} 920 290 0 0 {name=l54 lab=outp}
C {devices/lab_pin.sym} 920 260 0 0 {name=l55 lab=vdd}
T {PMOS cascode, wide for swing at ff} 940 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=M11 l=0.7u w=154u ng=39 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l56 lab=tn}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l57 lab=vbpc}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l58 lab=outn}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l59 lab=vdd}
T {PMOS cascode, wide for swing at ff} 1240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 0 0 {name=M24 l=0.5u w=450u ng=113 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l60 lab=fp}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l61 lab=vbs}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l62 lab=dp}
C {devices/lab_pin.sym} 1520 260 0 0 {name=l63 lab=vss}
T {sink cascode, lifts the fold-node resistance} 1540 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M25 l=0.5u w=450u ng=113 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l64 lab=fn}
C {devices/lab_pin.sym} -20 520 0 0 {name=l65 lab=vbs}
C {devices/lab_pin.sym} 20 550 0 0 {name=l66 lab=dn}
C {devices/lab_pin.sym} 20 520 0 0 {name=l67 lab=vss}
T {sink cascode, as M24} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 520 0 0 {name=M26 l=1u w=6.25u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 0 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 280 520 0 0 {name=l69 lab=vbp}
C {devices/lab_pin.sym} 320 550 0 0 {name=l70 lab=vbs}
C {devices/lab_pin.sym} 320 520 0 0 {name=l71 lab=vdd}
T {local bias, 4 uA} 340 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 520 0 0 {name=M27 l=0.5u w=13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 0 {name=l72 lab=vbs}
C {devices/lab_pin.sym} 580 520 0 0 {name=l73 lab=vbs}
C {devices/lab_pin.sym} 620 550 0 0 {name=l74 lab=xs}
C {devices/lab_pin.sym} 620 520 0 0 {name=l75 lab=vss}
T {density of M24} 640 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 520 0 0 {name=R1 w=0.5u l=54u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 900 490 0 0 {name=l76 lab=xs}
C {devices/lab_pin.sym} 900 550 0 0 {name=l77 lab=vss}
T {sink drains at 0.12 V} 940 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 520 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 490 0 0 {name=l78 lab=outp}
C {devices/lab_pin.sym} 1200 550 0 0 {name=l79 lab=cmc}
T {CMFB sense, 150 fF} 1240 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 520 0 0 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 490 0 0 {name=l80 lab=outn}
C {devices/lab_pin.sym} 1500 550 0 0 {name=l81 lab=cmc}
T {CMFB sense, 150 fF} 1540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=C3 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 750 0 0 {name=l82 lab=ap}
C {devices/lab_pin.sym} 0 810 0 0 {name=l83 lab=bp}
T {CMFB refresh, 55 fF} 40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 780 0 0 {name=C4 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 750 0 0 {name=l84 lab=an}
C {devices/lab_pin.sym} 300 810 0 0 {name=l85 lab=bn}
T {CMFB refresh, 55 fF} 340 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 780 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 750 0 0 {name=l86 lab=outp}
C {devices/lab_pin.sym} 580 780 0 0 {name=l87 lab=p1}
C {devices/lab_pin.sym} 620 810 0 0 {name=l88 lab=ap}
C {devices/lab_pin.sym} 620 780 0 0 {name=l89 lab=vss}
T {transfer switch, minimum, common-mode charge only} 640 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 780 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 750 0 0 {name=l90 lab=outp}
C {devices/lab_pin.sym} 880 780 0 0 {name=l91 lab=p1b}
C {devices/lab_pin.sym} 920 810 0 0 {name=l92 lab=ap}
C {devices/lab_pin.sym} 920 780 0 0 {name=l93 lab=vdd}
T {transfer switch, minimum} 940 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l94 lab=outn}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l95 lab=p1}
C {devices/lab_pin.sym} 1220 810 0 0 {name=l96 lab=an}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l97 lab=vss}
T {transfer switch, minimum} 1240 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 780 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 750 0 0 {name=l98 lab=outn}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l99 lab=p1b}
C {devices/lab_pin.sym} 1520 810 0 0 {name=l100 lab=an}
C {devices/lab_pin.sym} 1520 780 0 0 {name=l101 lab=vdd}
T {transfer switch, minimum} 1540 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l102 lab=cmc}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l103 lab=p1}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l104 lab=bp}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l105 lab=vss}
T {transfer switch, minimum} 40 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1040 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1010 0 0 {name=l106 lab=cmc}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l107 lab=p1}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l108 lab=bn}
C {devices/lab_pin.sym} 320 1040 0 0 {name=l109 lab=vss}
T {transfer switch, minimum} 340 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1040 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1010 0 0 {name=l110 lab=vcm}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l111 lab=p2}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l112 lab=ap}
C {devices/lab_pin.sym} 620 1040 0 0 {name=l113 lab=vss}
T {refresh switch to vcm, minimum} 640 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1040 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1010 0 0 {name=l114 lab=vcm}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l115 lab=p2b}
C {devices/lab_pin.sym} 920 1070 0 0 {name=l116 lab=ap}
C {devices/lab_pin.sym} 920 1040 0 0 {name=l117 lab=vdd}
T {refresh switch to vcm, minimum} 940 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1040 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1010 0 0 {name=l118 lab=vcm}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l119 lab=p2}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l120 lab=an}
C {devices/lab_pin.sym} 1220 1040 0 0 {name=l121 lab=vss}
T {refresh switch to vcm, minimum} 1240 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1040 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1010 0 0 {name=l122 lab=vcm}
C {devices/lab_pin.sym} 1480 1040 0 0 {name=l123 lab=p2b}
C {devices/lab_pin.sym} 1520 1070 0 0 {name=l124 lab=an}
C {devices/lab_pin.sym} 1520 1040 0 0 {name=l125 lab=vdd}
T {refresh switch to vcm, minimum} 1540 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l126 lab=vbn}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l127 lab=p2}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l128 lab=bp}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l129 lab=vss}
T {refresh switch to vbn, minimum} 40 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1300 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l130 lab=vbn}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l131 lab=p2}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l132 lab=bn}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l133 lab=vss}
T {refresh switch to vbn, minimum} 340 1230 0 0 0.2 0.2 {}
