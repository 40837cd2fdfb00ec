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
C {devices/iopin.sym} -400 60 0 0 {name=p16 lab=cmc}
C {devices/iopin.sym} -400 80 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -400 100 0 0 {name=p15 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=110u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l17 lab=vbp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l18 lab=ts}
C {devices/lab_pin.sym} 20 0 0 0 {name=l19 lab=vdd}
T {tail, 75 uA at tt, 51 uA at ss} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=0.5u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l20 lab=ts}
C {devices/lab_pin.sym} 280 0 0 0 {name=l21 lab=inp}
C {devices/lab_pin.sym} 320 30 0 0 {name=l22 lab=fn}
C {devices/lab_pin.sym} 320 0 0 0 {name=l23 lab=ts}
T {15 um2 each, int2 noise is shaped} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=0.5u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l24 lab=ts}
C {devices/lab_pin.sym} 580 0 0 0 {name=l25 lab=inn}
C {devices/lab_pin.sym} 620 30 0 0 {name=l26 lab=fp}
C {devices/lab_pin.sym} 620 0 0 0 {name=l27 lab=ts}
T {15 um2 each, int2 noise is shaped} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 l=2u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l28 lab=fp}
C {devices/lab_pin.sym} 880 0 0 0 {name=l29 lab=cmc}
C {devices/lab_pin.sym} 920 30 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l31 lab=vss}
T {folding sink, gm/Id 10 at 85 C, long for flicker} 940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M5 l=2u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l32 lab=fn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l33 lab=cmc}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l35 lab=vss}
T {folding sink, gm/Id 10 at 85 C, long for flicker} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M6 l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l36 lab=outp}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l37 lab=vnc}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l38 lab=fp}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l39 lab=vss}
T {NMOS cascode, weak inversion for a low saturation voltage} 1540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M7 l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l40 lab=outn}
C {devices/lab_pin.sym} -20 260 0 0 {name=l41 lab=vnc}
C {devices/lab_pin.sym} 20 290 0 0 {name=l42 lab=fn}
C {devices/lab_pin.sym} 20 260 0 0 {name=l43 lab=vss}
T {NMOS cascode, weak inversion for a low saturation voltage} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=M8 l=2u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 280 260 0 0 {name=l45 lab=vsp}
C {devices/lab_pin.sym} 320 290 0 0 {name=l46 lab=tp}
C {devices/lab_pin.sym} 320 260 0 0 {name=l47 lab=vdd}
T {top source, at least 0.6 of the tail, 480 um2 for flicker} 340 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=M9 l=2u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 580 260 0 0 {name=l49 lab=vsp}
C {devices/lab_pin.sym} 620 290 0 0 {name=l50 lab=tn}
C {devices/lab_pin.sym} 620 260 0 0 {name=l51 lab=vdd}
T {top source, at least 0.6 of the tail, 480 um2 for flicker} 640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 260 0 0 {name=M10 l=0.5u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 0 {name=l52 lab=tp}
C {devices/lab_pin.sym} 880 260 0 0 {name=l53 lab=vpc}
C {devices/lab_pin.sym} 920 290 0 0 {name=l54 lab=outp}
C {devices/lab_pin.sym} 920 260 0 0 {name=l55 lab=vdd}
T {PMOS cascode, wide and short for swing} 940 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=M11 l=0.5u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l56 lab=tn}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l57 lab=vpc}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l58 lab=outn}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l59 lab=vdd}
T {PMOS cascode, wide and short for swing} 1240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 260 0 0 {name=M24 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l61 lab=vbp}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l62 lab=vsn}
C {devices/lab_pin.sym} 1520 260 0 0 {name=l63 lab=vdd}
T {7 uA at tt from vbp} 1540 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M25 l=2u w=5.85u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l64 lab=vsn}
C {devices/lab_pin.sym} -20 520 0 0 {name=l65 lab=vsn}
C {devices/lab_pin.sym} 20 550 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 20 520 0 0 {name=l67 lab=vss}
T {sink density, CMFB reference} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 520 0 0 {name=M26 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 0 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 280 520 0 0 {name=l69 lab=vbp}
C {devices/lab_pin.sym} 320 550 0 0 {name=l70 lab=vnc}
C {devices/lab_pin.sym} 320 520 0 0 {name=l71 lab=vdd}
T {7 uA at tt into M27} 340 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 520 0 0 {name=M27 l=1u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 0 {name=l72 lab=vnc}
C {devices/lab_pin.sym} 580 520 0 0 {name=l73 lab=vnc}
C {devices/lab_pin.sym} 620 550 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 620 520 0 0 {name=l75 lab=vss}
T {fold nodes 40 to 55 mV above the sinks' saturation voltage} 640 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 520 0 0 {name=M28 l=2u w=5.85u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 490 0 0 {name=l76 lab=vpc}
C {devices/lab_pin.sym} 880 520 0 0 {name=l77 lab=vsn}
C {devices/lab_pin.sym} 920 550 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 920 520 0 0 {name=l79 lab=vss}
T {8 uA at tt out of M29} 940 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=M29 l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l81 lab=vpc}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l82 lab=vpc}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l83 lab=vdd}
T {top sources at their saturation voltage} 1240 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 520 0 0 {name=M30 l=2u w=5.85u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 490 0 0 {name=l84 lab=vsp}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l85 lab=vsn}
C {devices/lab_pin.sym} 1520 550 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1520 520 0 0 {name=l87 lab=vss}
T {8 uA at tt out of M31} 1540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M31 l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l88 lab=vdd}
C {devices/lab_pin.sym} -20 780 0 0 {name=l89 lab=vsp}
C {devices/lab_pin.sym} 20 810 0 0 {name=l90 lab=vsp}
C {devices/lab_pin.sym} 20 780 0 0 {name=l91 lab=vdd}
T {top-source density below that of vbp, for swing at 1.14 V} 40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 780 0 0 {name=C1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 750 0 0 {name=l92 lab=outp}
C {devices/lab_pin.sym} 300 810 0 0 {name=l93 lab=cmc}
T {CMFB sense, 55 fF} 340 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 780 0 0 {name=C2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 750 0 0 {name=l94 lab=outn}
C {devices/lab_pin.sym} 600 810 0 0 {name=l95 lab=cmc}
T {CMFB sense, 55 fF} 640 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 780 0 0 {name=C3 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 750 0 0 {name=l96 lab=ap}
C {devices/lab_pin.sym} 900 810 0 0 {name=l97 lab=bp}
T {CMFB refresh, 25 fF} 940 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 780 0 0 {name=C4 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 750 0 0 {name=l98 lab=an}
C {devices/lab_pin.sym} 1200 810 0 0 {name=l99 lab=bn}
T {CMFB refresh, 25 fF} 1240 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 780 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 750 0 0 {name=l100 lab=outp}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l101 lab=p1}
C {devices/lab_pin.sym} 1520 810 0 0 {name=l102 lab=ap}
C {devices/lab_pin.sym} 1520 780 0 0 {name=l103 lab=vss}
T {transfer switch, minimum, common-mode charge only} 1540 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l104 lab=outp}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l105 lab=p1b}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l106 lab=ap}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l107 lab=vdd}
T {transfer switch, minimum} 40 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1040 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1010 0 0 {name=l108 lab=outn}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l109 lab=p1}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l110 lab=an}
C {devices/lab_pin.sym} 320 1040 0 0 {name=l111 lab=vss}
T {transfer switch, minimum} 340 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1040 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1010 0 0 {name=l112 lab=outn}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l113 lab=p1b}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l114 lab=an}
C {devices/lab_pin.sym} 620 1040 0 0 {name=l115 lab=vdd}
T {transfer switch, minimum} 640 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1040 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1010 0 0 {name=l116 lab=cmc}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l117 lab=p1}
C {devices/lab_pin.sym} 920 1070 0 0 {name=l118 lab=bp}
C {devices/lab_pin.sym} 920 1040 0 0 {name=l119 lab=vss}
T {transfer switch, minimum} 940 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1040 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1010 0 0 {name=l120 lab=cmc}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l121 lab=p1}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l122 lab=bn}
C {devices/lab_pin.sym} 1220 1040 0 0 {name=l123 lab=vss}
T {transfer switch, minimum} 1240 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1040 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1010 0 0 {name=l124 lab=vcm}
C {devices/lab_pin.sym} 1480 1040 0 0 {name=l125 lab=p2}
C {devices/lab_pin.sym} 1520 1070 0 0 {name=l126 lab=ap}
C {devices/lab_pin.sym} 1520 1040 0 0 {name=l127 lab=vss}
T {refresh switch to vcm, minimum} 1540 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l128 lab=vcm}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l129 lab=p2b}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l130 lab=ap}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l131 lab=vdd}
T {refresh switch to vcm, minimum} 40 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1300 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l132 lab=vcm}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l133 lab=p2}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l134 lab=an}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l135 lab=vss}
T {refresh switch to vcm, minimum} 340 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 0 {name=l136 lab=vcm}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l137 lab=p2b}
C {devices/lab_pin.sym} 620 1330 0 0 {name=l138 lab=an}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l139 lab=vdd}
T {refresh switch to vcm, minimum} 640 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1270 0 0 {name=l140 lab=vsn}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l141 lab=p2}
C {devices/lab_pin.sym} 920 1330 0 0 {name=l142 lab=bp}
C {devices/lab_pin.sym} 920 1300 0 0 {name=l143 lab=vss}
T {refresh switch to vsn, minimum} 940 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l144 lab=vsn}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l145 lab=p2}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l146 lab=bn}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l147 lab=vss}
T {refresh switch to vsn, minimum} 1240 1230 0 0 0.2 0.2 {}
