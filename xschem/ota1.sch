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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=180u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vsp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=ts}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {tail, 18 times the current of M27} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=0.25u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=ts}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=fn}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=ts}
T {30 um2 each, short for gm} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=0.25u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=ts}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=fp}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=ts}
T {30 um2 each, short for gm} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 l=2u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=fp}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=cmc}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {folding sink, gm/Id 10 at tt, long for flicker} 940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M5 l=2u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=fn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=cmc}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {folding sink, gm/Id 10 at tt, long for flicker} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M6 l=0.5u w=50u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=outp}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=gbp}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=fp}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {boosted NMOS cascode} 1540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M7 l=0.5u w=50u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 lab=outn}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 lab=gbn}
C {devices/lab_pin.sym} 20 290 0 0 {name=l27 lab=fn}
C {devices/lab_pin.sym} 20 260 0 0 {name=l28 lab=vss}
T {boosted NMOS cascode} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=M8 l=1u w=110u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 280 260 0 0 {name=l30 lab=vsp}
C {devices/lab_pin.sym} 320 290 0 0 {name=l31 lab=tp}
C {devices/lab_pin.sym} 320 260 0 0 {name=l32 lab=vdd}
T {top source, 0.57 of the tail: a steered pair must not starve the cascode} 340 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=M9 l=1u w=110u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 580 260 0 0 {name=l34 lab=vsp}
C {devices/lab_pin.sym} 620 290 0 0 {name=l35 lab=tn}
C {devices/lab_pin.sym} 620 260 0 0 {name=l36 lab=vdd}
T {top source, 0.57 of the tail: a steered pair must not starve the cascode} 640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 260 0 0 {name=M10 l=0.5u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 0 {name=l37 lab=tp}
C {devices/lab_pin.sym} 880 260 0 0 {name=l38 lab=vpc}
C {devices/lab_pin.sym} 920 290 0 0 {name=l39 lab=outp}
C {devices/lab_pin.sym} 920 260 0 0 {name=l40 lab=vdd}
T {PMOS cascode, wide for swing} 940 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=M11 l=0.5u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l41 lab=tn}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l42 lab=vpc}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l43 lab=outn}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l44 lab=vdd}
T {PMOS cascode, wide for swing} 1240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M24 l=1u w=10.92u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} -20 520 0 0 {name=l46 lab=vbp}
C {devices/lab_pin.sym} 20 550 0 0 {name=l47 lab=vsn}
C {devices/lab_pin.sym} 20 520 0 0 {name=l48 lab=vdd}
T {7.7 uA from the bias cell; every current in the cell follows it} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=M25 l=2u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 0 {name=l49 lab=vsn}
C {devices/lab_pin.sym} 280 520 0 0 {name=l50 lab=vsn}
C {devices/lab_pin.sym} 320 550 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 320 520 0 0 {name=l52 lab=vss}
T {sink density, CMFB reference} 340 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 520 0 0 {name=M26 l=2u w=5.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 0 {name=l53 lab=vsp}
C {devices/lab_pin.sym} 580 520 0 0 {name=l54 lab=vsn}
C {devices/lab_pin.sym} 620 550 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 620 520 0 0 {name=l56 lab=vss}
T {into M27} 640 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 520 0 0 {name=M27 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 490 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 880 520 0 0 {name=l58 lab=vsp}
C {devices/lab_pin.sym} 920 550 0 0 {name=l59 lab=vsp}
C {devices/lab_pin.sym} 920 520 0 0 {name=l60 lab=vdd}
T {top-source density} 940 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=M28 l=2u w=5.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l61 lab=vpc}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l62 lab=vsn}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l64 lab=vss}
T {into M29} 1240 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 520 0 0 {name=M29 l=1u w=4.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 490 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l66 lab=vpc}
C {devices/lab_pin.sym} 1520 550 0 0 {name=l67 lab=vpc}
C {devices/lab_pin.sym} 1520 520 0 0 {name=l68 lab=vdd}
T {top sources about 40 mV into triode, for the PMOS cascodes' headroom at 1.14 V} 1540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M30 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} -20 780 0 0 {name=l70 lab=vsn}
C {devices/lab_pin.sym} 20 810 0 0 {name=l71 lab=vfr}
C {devices/lab_pin.sym} 20 780 0 0 {name=l72 lab=vss}
T {follower, fold reference tracks the sink} 40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1040 0 0 {name=R1 w=0.5u l=144u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 300 1010 0 0 {name=l73 lab=vfr}
C {devices/lab_pin.sym} 300 1070 0 0 {name=l74 lab=vss}
T {follower load, fold nodes near the sink saturation voltage} 340 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1040 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1010 0 0 {name=l75 lab=outp}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l76 lab=cmc}
T {CMFB sense, 150 fF} 640 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1040 0 0 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1010 0 0 {name=l77 lab=outn}
C {devices/lab_pin.sym} 900 1070 0 0 {name=l78 lab=cmc}
T {CMFB sense, 150 fF} 940 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1040 0 0 {name=C3 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1010 0 0 {name=l79 lab=ap}
C {devices/lab_pin.sym} 1200 1070 0 0 {name=l80 lab=bp}
T {CMFB refresh, 55 fF; it loads each output like 1.8 Mohm, so a larger one costs gain} 1240 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1040 0 0 {name=C4 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1010 0 0 {name=l81 lab=an}
C {devices/lab_pin.sym} 1500 1070 0 0 {name=l82 lab=bn}
T {CMFB refresh, 55 fF} 1540 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=C5 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l83 lab=outp}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l84 lab=outn}
T {output compensation, 60 fF, limits the folded noise band} 40 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1300 0 0 {name=C6 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1270 0 0 {name=l85 lab=outn}
C {devices/lab_pin.sym} 300 1330 0 0 {name=l86 lab=outp}
T {as C5, turned round so both outputs see one bottom plate} 340 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=M31 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l87 lab=btp}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l88 lab=fp}
C {devices/lab_pin.sym} 20 1590 0 0 {name=l89 lab=gbp}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l90 lab=vdd}
T {booster of M6, input} 40 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1560 0 0 {name=M32 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l91 lab=btp}
C {devices/lab_pin.sym} 280 1560 0 0 {name=l92 lab=vfr}
C {devices/lab_pin.sym} 320 1590 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 320 1560 0 0 {name=l94 lab=vdd}
T {booster of M6, reference} 340 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1560 0 0 {name=M33 l=2u w=4.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l95 lab=gbp}
C {devices/lab_pin.sym} 580 1560 0 0 {name=l96 lab=vsn}
C {devices/lab_pin.sym} 620 1590 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 620 1560 0 0 {name=l98 lab=vss}
T {booster load on vsn, 0.4 of its tail} 640 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1560 0 0 {name=M34 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 880 1560 0 0 {name=l100 lab=vsp}
C {devices/lab_pin.sym} 920 1590 0 0 {name=l101 lab=btp}
C {devices/lab_pin.sym} 920 1560 0 0 {name=l102 lab=vdd}
T {booster tail, twice the current of M27} 940 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1560 0 0 {name=M35 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l103 lab=btn}
C {devices/lab_pin.sym} 1180 1560 0 0 {name=l104 lab=fn}
C {devices/lab_pin.sym} 1220 1590 0 0 {name=l105 lab=gbn}
C {devices/lab_pin.sym} 1220 1560 0 0 {name=l106 lab=vdd}
T {booster of M7, input} 1240 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1560 0 0 {name=M36 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l107 lab=btn}
C {devices/lab_pin.sym} 1480 1560 0 0 {name=l108 lab=vfr}
C {devices/lab_pin.sym} 1520 1590 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1520 1560 0 0 {name=l110 lab=vdd}
T {booster of M7, reference} 1540 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=M37 l=2u w=4.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l111 lab=gbn}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l112 lab=vsn}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 20 1820 0 0 {name=l114 lab=vss}
T {booster load on vsn, 0.4 of its tail} 40 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1820 0 0 {name=M38 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1790 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 280 1820 0 0 {name=l116 lab=vsp}
C {devices/lab_pin.sym} 320 1850 0 0 {name=l117 lab=btn}
C {devices/lab_pin.sym} 320 1820 0 0 {name=l118 lab=vdd}
T {booster tail, twice the current of M27} 340 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2050 0 0 {name=l119 lab=outp}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l120 lab=p1}
C {devices/lab_pin.sym} 20 2110 0 0 {name=l121 lab=ap}
C {devices/lab_pin.sym} 20 2080 0 0 {name=l122 lab=vss}
T {transfer switch, minimum, common-mode charge only} 40 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2080 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2050 0 0 {name=l123 lab=ap}
C {devices/lab_pin.sym} 280 2080 0 0 {name=l124 lab=p1b}
C {devices/lab_pin.sym} 320 2110 0 0 {name=l125 lab=outp}
C {devices/lab_pin.sym} 320 2080 0 0 {name=l126 lab=vdd}
T {transfer switch, minimum} 340 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2080 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2050 0 0 {name=l127 lab=outn}
C {devices/lab_pin.sym} 580 2080 0 0 {name=l128 lab=p1}
C {devices/lab_pin.sym} 620 2110 0 0 {name=l129 lab=an}
C {devices/lab_pin.sym} 620 2080 0 0 {name=l130 lab=vss}
T {transfer switch, minimum} 640 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2080 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2050 0 0 {name=l131 lab=an}
C {devices/lab_pin.sym} 880 2080 0 0 {name=l132 lab=p1b}
C {devices/lab_pin.sym} 920 2110 0 0 {name=l133 lab=outn}
C {devices/lab_pin.sym} 920 2080 0 0 {name=l134 lab=vdd}
T {transfer switch, minimum} 940 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2080 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2050 0 0 {name=l135 lab=cmc}
C {devices/lab_pin.sym} 1180 2080 0 0 {name=l136 lab=p1}
C {devices/lab_pin.sym} 1220 2110 0 0 {name=l137 lab=bp}
C {devices/lab_pin.sym} 1220 2080 0 0 {name=l138 lab=vss}
T {transfer switch, minimum} 1240 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2080 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 2050 0 0 {name=l139 lab=cmc}
C {devices/lab_pin.sym} 1480 2080 0 0 {name=l140 lab=p1}
C {devices/lab_pin.sym} 1520 2110 0 0 {name=l141 lab=bn}
C {devices/lab_pin.sym} 1520 2080 0 0 {name=l142 lab=vss}
T {transfer switch, minimum} 1540 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2310 0 0 {name=l143 lab=vcm}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l144 lab=p2}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l145 lab=ap}
C {devices/lab_pin.sym} 20 2340 0 0 {name=l146 lab=vss}
T {refresh switch to vcm, minimum} 40 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2340 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2310 0 0 {name=l147 lab=ap}
C {devices/lab_pin.sym} 280 2340 0 0 {name=l148 lab=p2b}
C {devices/lab_pin.sym} 320 2370 0 0 {name=l149 lab=vcm}
C {devices/lab_pin.sym} 320 2340 0 0 {name=l150 lab=vdd}
T {refresh switch to vcm, minimum} 340 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2340 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2310 0 0 {name=l151 lab=vcm}
C {devices/lab_pin.sym} 580 2340 0 0 {name=l152 lab=p2}
C {devices/lab_pin.sym} 620 2370 0 0 {name=l153 lab=an}
C {devices/lab_pin.sym} 620 2340 0 0 {name=l154 lab=vss}
T {refresh switch to vcm, minimum} 640 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2340 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2310 0 0 {name=l155 lab=an}
C {devices/lab_pin.sym} 880 2340 0 0 {name=l156 lab=p2b}
C {devices/lab_pin.sym} 920 2370 0 0 {name=l157 lab=vcm}
C {devices/lab_pin.sym} 920 2340 0 0 {name=l158 lab=vdd}
T {refresh switch to vcm, minimum} 940 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2340 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2310 0 0 {name=l159 lab=vsn}
C {devices/lab_pin.sym} 1180 2340 0 0 {name=l160 lab=p2}
C {devices/lab_pin.sym} 1220 2370 0 0 {name=l161 lab=bp}
C {devices/lab_pin.sym} 1220 2340 0 0 {name=l162 lab=vss}
T {refresh switch to vsn, minimum} 1240 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2340 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 2310 0 0 {name=l163 lab=vsn}
C {devices/lab_pin.sym} 1480 2340 0 0 {name=l164 lab=p2}
C {devices/lab_pin.sym} 1520 2370 0 0 {name=l165 lab=bn}
C {devices/lab_pin.sym} 1520 2340 0 0 {name=l166 lab=vss}
T {refresh switch to vsn, minimum} 1540 2270 0 0 0.2 0.2 {}
