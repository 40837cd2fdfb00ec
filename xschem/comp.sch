v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -580 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=refp}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=refn}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=clk}
C {devices/opin.sym} -400 -500 0 0 {name=p6 lab=out}
C {devices/iopin.sym} -400 -480 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -460 0 0 {name=p8 lab=vss}
T {INPUT PAIRS} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2.8u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=na}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {3.92 um^2, sized for offset at the outer thresholds} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=2.8u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=nb}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {as M1} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=2.8u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=nb}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=refp}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {as M1} 640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 l=2.8u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=na}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=refn}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {as M1} 940 -20 0 0 0.2 0.2 {}
T {CASCODES} -300 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l17 lab=da}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l19 lab=na}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l20 lab=vss}
T {keeps the input drains still while da falls} 40 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l21 lab=db}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l23 lab=nb}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l24 lab=vss}
T {as M25} 340 -120 0 0 0.2 0.2 {}
T {TAIL} 0 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M0 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 lab=tail}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
T {always on, a few uA, so the taps see no step at the edge} 40 180 0 0 0.2 0.2 {}
T {LATCH} 0 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l29 lab=xa}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l30 lab=xb}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l31 lab=da}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l32 lab=vss}
T {1 um^2, divided by the input gain} 40 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l33 lab=xb}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l34 lab=xa}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l35 lab=db}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l36 lab=vss}
T {as M5} 340 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l37 lab=xa}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l38 lab=xb}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l40 lab=vdd}
T {1 um^2, divided by the input gain} 40 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l41 lab=xb}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l42 lab=xa}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l44 lab=vdd}
T {as M7} 340 -320 0 0 0.2 0.2 {}
T {RESET} 600 -360 0 0 0.3 0.3 {}
T {Reset while clk is low. The kick of the input drains at reset reaches the taps half a period before the next decision.} 600 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l45 lab=xa}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l46 lab=clk}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l48 lab=vdd}
T {short, restores xa in a few ns} 640 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l49 lab=xb}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l50 lab=clk}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l52 lab=vdd}
T {as M9} 940 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l53 lab=da}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l54 lab=clk}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l56 lab=vdd}
T {carries the tail current in reset} 640 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -170 0 0 {name=l57 lab=db}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l58 lab=clk}
C {devices/lab_pin.sym} 920 -230 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l60 lab=vdd}
T {as M11} 940 -220 0 0 0.2 0.2 {}
T {BUFFERS} 1300 -460 0 0 0.3 0.3 {}
T {The inverters load xa and xb alike whatever the last result was, so the held state cannot bias the next decision.} 1300 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=M13 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -270 0 0 {name=l61 lab=set}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l62 lab=xa}
C {devices/lab_pin.sym} 1320 -330 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1320 -300 0 0 {name=l64 lab=vdd}
T {weak, switches below mid-rail} 1340 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -200 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -230 0 0 {name=l65 lab=set}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l66 lab=xa}
C {devices/lab_pin.sym} 1320 -170 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1320 -200 0 0 {name=l68 lab=vss}
T {strong pull-down for the low threshold} 1340 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=M17 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -270 0 0 {name=l69 lab=reset}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l70 lab=xb}
C {devices/lab_pin.sym} 1620 -330 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l72 lab=vdd}
T {as M13} 1640 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l73 lab=reset}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l74 lab=xb}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l76 lab=vss}
T {as M15} 1640 -220 0 0 0.2 0.2 {}
T {SR LATCH} 1300 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l77 lab=pa}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l78 lab=reset}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l80 lab=vdd}
T {series pair, twice the NMOS width} 1340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 100 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 130 0 0 {name=l81 lab=out}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l82 lab=outb}
C {devices/lab_pin.sym} 1320 70 0 0 {name=l83 lab=pa}
C {devices/lab_pin.sym} 1320 100 0 0 {name=l84 lab=vdd}
T {as M14} 1340 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l85 lab=out}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l86 lab=reset}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l88 lab=vss}
T {drives out and 5 fF of wire} 1340 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l89 lab=out}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l90 lab=outb}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l92 lab=vss}
T {as M18} 1640 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l93 lab=pb}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l94 lab=set}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l96 lab=vdd}
T {as M14} 1940 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 100 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 130 0 0 {name=l97 lab=outb}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l98 lab=out}
C {devices/lab_pin.sym} 1920 70 0 0 {name=l99 lab=pb}
C {devices/lab_pin.sym} 1920 100 0 0 {name=l100 lab=vdd}
T {as M14} 1940 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 200 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 170 0 0 {name=l101 lab=outb}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l102 lab=set}
C {devices/lab_pin.sym} 1920 230 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1920 200 0 0 {name=l104 lab=vss}
T {as M18} 1940 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 0 {name=l105 lab=outb}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l106 lab=out}
C {devices/lab_pin.sym} 2220 230 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l108 lab=vss}
T {as M18} 2240 180 0 0 0.2 0.2 {}
