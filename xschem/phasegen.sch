v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -600 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -300 -580 0 0 {name=p2 lab=rst_n}
C {devices/opin.sym} -300 -560 0 0 {name=p3 lab=p1}
C {devices/opin.sym} -300 -540 0 0 {name=p4 lab=p1b}
C {devices/opin.sym} -300 -520 0 0 {name=p5 lab=p1d}
C {devices/opin.sym} -300 -500 0 0 {name=p6 lab=p1db}
C {devices/opin.sym} -300 -480 0 0 {name=p7 lab=p2}
C {devices/opin.sym} -300 -460 0 0 {name=p8 lab=p2b}
C {devices/opin.sym} -300 -440 0 0 {name=p9 lab=p2d}
C {devices/opin.sym} -300 -420 0 0 {name=p10 lab=p2db}
C {devices/opin.sym} -300 -400 0 0 {name=p11 lab=rst}
C {devices/opin.sym} -300 -380 0 0 {name=p12 lab=rstb}
C {devices/iopin.sym} -300 -360 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -300 -340 0 0 {name=p14 lab=vss}
T {clock input, one NOR gate load each} 0 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -360 0 0 {name=MP1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -390 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -360 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l3 lab=clkb}
C {devices/lab_pin.sym} 20 -360 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -240 0 0 {name=MN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l5 lab=clkb}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 20 -210 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -360 0 0 {name=MP2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -390 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 180 -360 0 0 {name=l10 lab=clkb}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l11 lab=clki}
C {devices/lab_pin.sym} 220 -360 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -240 0 0 {name=MN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l13 lab=clki}
C {devices/lab_pin.sym} 180 -240 0 0 {name=l14 lab=clkb}
C {devices/lab_pin.sym} 220 -210 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 -240 0 0 {name=l16 lab=vss}
T {non-overlap latch, series PMOS at 3u} 0 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 80 0 0 {name=MP3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 80 0 0 {name=l18 lab=clkb}
C {devices/lab_pin.sym} 20 110 0 0 {name=l19 lab=nor1}
C {devices/lab_pin.sym} 20 80 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=MP4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 150 0 0 {name=l21 lab=nor1}
C {devices/lab_pin.sym} -20 180 0 0 {name=l22 lab=fb2}
C {devices/lab_pin.sym} 20 210 0 0 {name=l23 lab=n1}
C {devices/lab_pin.sym} 20 180 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=MN3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 0 {name=l25 lab=n1}
C {devices/lab_pin.sym} -20 280 0 0 {name=l26 lab=clkb}
C {devices/lab_pin.sym} 20 310 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 280 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 280 0 0 {name=MN4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 250 0 0 {name=l29 lab=n1}
C {devices/lab_pin.sym} 80 280 0 0 {name=l30 lab=fb2}
C {devices/lab_pin.sym} 120 310 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 120 280 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 80 0 0 {name=MP5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 50 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 380 80 0 0 {name=l34 lab=clki}
C {devices/lab_pin.sym} 420 110 0 0 {name=l35 lab=nor2}
C {devices/lab_pin.sym} 420 80 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 180 0 0 {name=MP6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 150 0 0 {name=l37 lab=nor2}
C {devices/lab_pin.sym} 380 180 0 0 {name=l38 lab=fb1}
C {devices/lab_pin.sym} 420 210 0 0 {name=l39 lab=n2}
C {devices/lab_pin.sym} 420 180 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 280 0 0 {name=MN5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 250 0 0 {name=l41 lab=n2}
C {devices/lab_pin.sym} 380 280 0 0 {name=l42 lab=clki}
C {devices/lab_pin.sym} 420 310 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 420 280 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 280 0 0 {name=MN6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 250 0 0 {name=l45 lab=n2}
C {devices/lab_pin.sym} 480 280 0 0 {name=l46 lab=fb1}
C {devices/lab_pin.sym} 520 310 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 520 280 0 0 {name=l48 lab=vss}
T {phase 1 drivers, 4u/10u for 300 fF and 2u/5u for 150 fF} 0 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MP7 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -20 640 0 0 {name=l50 lab=n1}
C {devices/lab_pin.sym} 20 670 0 0 {name=l51 lab=m1}
C {devices/lab_pin.sym} 20 640 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 760 0 0 {name=MN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 730 0 0 {name=l53 lab=m1}
C {devices/lab_pin.sym} -20 760 0 0 {name=l54 lab=n1}
C {devices/lab_pin.sym} 20 790 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 20 760 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 640 0 0 {name=MP8 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 610 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 180 640 0 0 {name=l58 lab=m1}
C {devices/lab_pin.sym} 220 670 0 0 {name=l59 lab=p1}
C {devices/lab_pin.sym} 220 640 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 760 0 0 {name=MN8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 730 0 0 {name=l61 lab=p1}
C {devices/lab_pin.sym} 180 760 0 0 {name=l62 lab=m1}
C {devices/lab_pin.sym} 220 790 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 220 760 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 640 0 0 {name=MP9 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 610 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 380 640 0 0 {name=l66 lab=m1}
C {devices/lab_pin.sym} 420 670 0 0 {name=l67 lab=q1}
C {devices/lab_pin.sym} 420 640 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 760 0 0 {name=MN9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 730 0 0 {name=l69 lab=q1}
C {devices/lab_pin.sym} 380 760 0 0 {name=l70 lab=m1}
C {devices/lab_pin.sym} 420 790 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 420 760 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 640 0 0 {name=MP10 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 610 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 580 640 0 0 {name=l74 lab=q1}
C {devices/lab_pin.sym} 620 670 0 0 {name=l75 lab=p1b}
C {devices/lab_pin.sym} 620 640 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 760 0 0 {name=MN10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 730 0 0 {name=l77 lab=p1b}
C {devices/lab_pin.sym} 580 760 0 0 {name=l78 lab=q1}
C {devices/lab_pin.sym} 620 790 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 620 760 0 0 {name=l80 lab=vss}
T {phase 1 delayed copy, L 0.8u pair for about 0.7 ns} 800 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 640 0 0 {name=MP11 l=0.8u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 610 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 780 640 0 0 {name=l82 lab=m1}
C {devices/lab_pin.sym} 820 670 0 0 {name=l83 lab=s1a}
C {devices/lab_pin.sym} 820 640 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 760 0 0 {name=MN11 l=0.8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 730 0 0 {name=l85 lab=s1a}
C {devices/lab_pin.sym} 780 760 0 0 {name=l86 lab=m1}
C {devices/lab_pin.sym} 820 790 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 820 760 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 640 0 0 {name=MP12 l=0.8u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 610 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 980 640 0 0 {name=l90 lab=s1a}
C {devices/lab_pin.sym} 1020 670 0 0 {name=l91 lab=s1b}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 760 0 0 {name=MN12 l=0.8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 730 0 0 {name=l93 lab=s1b}
C {devices/lab_pin.sym} 980 760 0 0 {name=l94 lab=s1a}
C {devices/lab_pin.sym} 1020 790 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1020 760 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 640 0 0 {name=MP13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 610 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l98 lab=s1b}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l99 lab=s1c}
C {devices/lab_pin.sym} 1220 640 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 760 0 0 {name=MN13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l101 lab=s1c}
C {devices/lab_pin.sym} 1180 760 0 0 {name=l102 lab=s1b}
C {devices/lab_pin.sym} 1220 790 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1220 760 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 640 0 0 {name=MP14 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 610 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1380 640 0 0 {name=l106 lab=s1c}
C {devices/lab_pin.sym} 1420 670 0 0 {name=l107 lab=s1e}
C {devices/lab_pin.sym} 1420 640 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 760 0 0 {name=MN14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 730 0 0 {name=l109 lab=s1e}
C {devices/lab_pin.sym} 1380 760 0 0 {name=l110 lab=s1c}
C {devices/lab_pin.sym} 1420 790 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1420 760 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 640 0 0 {name=MP15 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 610 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1580 640 0 0 {name=l114 lab=s1e}
C {devices/lab_pin.sym} 1620 670 0 0 {name=l115 lab=p1d}
C {devices/lab_pin.sym} 1620 640 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 760 0 0 {name=MN15 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 730 0 0 {name=l117 lab=p1d}
C {devices/lab_pin.sym} 1580 760 0 0 {name=l118 lab=s1e}
C {devices/lab_pin.sym} 1620 790 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1620 760 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 640 0 0 {name=MP16 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 610 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1780 640 0 0 {name=l122 lab=s1c}
C {devices/lab_pin.sym} 1820 670 0 0 {name=l123 lab=p1db}
C {devices/lab_pin.sym} 1820 640 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 760 0 0 {name=MN16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 730 0 0 {name=l125 lab=p1db}
C {devices/lab_pin.sym} 1780 760 0 0 {name=l126 lab=s1c}
C {devices/lab_pin.sym} 1820 790 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1820 760 0 0 {name=l128 lab=vss}
T {gap delay from the loaded p1d, L 1.5u pair for 1.7 ns} 2000 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 640 0 0 {name=MP17 l=1.5u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 610 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1980 640 0 0 {name=l130 lab=p1d}
C {devices/lab_pin.sym} 2020 670 0 0 {name=l131 lab=f1a}
C {devices/lab_pin.sym} 2020 640 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 760 0 0 {name=MN17 l=1.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 730 0 0 {name=l133 lab=f1a}
C {devices/lab_pin.sym} 1980 760 0 0 {name=l134 lab=p1d}
C {devices/lab_pin.sym} 2020 790 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 2020 760 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 640 0 0 {name=MP18 l=1.5u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 610 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 2180 640 0 0 {name=l138 lab=f1a}
C {devices/lab_pin.sym} 2220 670 0 0 {name=l139 lab=f1b}
C {devices/lab_pin.sym} 2220 640 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 760 0 0 {name=MN18 l=1.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 730 0 0 {name=l141 lab=f1b}
C {devices/lab_pin.sym} 2180 760 0 0 {name=l142 lab=f1a}
C {devices/lab_pin.sym} 2220 790 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 2220 760 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 640 0 0 {name=MP19 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 610 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 2380 640 0 0 {name=l146 lab=f1b}
C {devices/lab_pin.sym} 2420 670 0 0 {name=l147 lab=f1c}
C {devices/lab_pin.sym} 2420 640 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 760 0 0 {name=MN19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 730 0 0 {name=l149 lab=f1c}
C {devices/lab_pin.sym} 2380 760 0 0 {name=l150 lab=f1b}
C {devices/lab_pin.sym} 2420 790 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 2420 760 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 640 0 0 {name=MP20 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 610 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 2580 640 0 0 {name=l154 lab=f1c}
C {devices/lab_pin.sym} 2620 670 0 0 {name=l155 lab=fb1}
C {devices/lab_pin.sym} 2620 640 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 760 0 0 {name=MN20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 730 0 0 {name=l157 lab=fb1}
C {devices/lab_pin.sym} 2580 760 0 0 {name=l158 lab=f1c}
C {devices/lab_pin.sym} 2620 790 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 2620 760 0 0 {name=l160 lab=vss}
T {phase 2 drivers, 4u/10u for 300 fF and 2u/5u for 150 fF} 0 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1340 0 0 {name=MP21 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} -20 1340 0 0 {name=l162 lab=n2}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l163 lab=m2}
C {devices/lab_pin.sym} 20 1340 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1460 0 0 {name=MN21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l165 lab=m2}
C {devices/lab_pin.sym} -20 1460 0 0 {name=l166 lab=n2}
C {devices/lab_pin.sym} 20 1490 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 20 1460 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1340 0 0 {name=MP22 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1310 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 180 1340 0 0 {name=l170 lab=m2}
C {devices/lab_pin.sym} 220 1370 0 0 {name=l171 lab=p2}
C {devices/lab_pin.sym} 220 1340 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1460 0 0 {name=MN22 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1430 0 0 {name=l173 lab=p2}
C {devices/lab_pin.sym} 180 1460 0 0 {name=l174 lab=m2}
C {devices/lab_pin.sym} 220 1490 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 220 1460 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1340 0 0 {name=MP23 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1310 0 0 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 380 1340 0 0 {name=l178 lab=m2}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l179 lab=q2}
C {devices/lab_pin.sym} 420 1340 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1460 0 0 {name=MN23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l181 lab=q2}
C {devices/lab_pin.sym} 380 1460 0 0 {name=l182 lab=m2}
C {devices/lab_pin.sym} 420 1490 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 420 1460 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1340 0 0 {name=MP24 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1310 0 0 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 580 1340 0 0 {name=l186 lab=q2}
C {devices/lab_pin.sym} 620 1370 0 0 {name=l187 lab=p2b}
C {devices/lab_pin.sym} 620 1340 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1460 0 0 {name=MN24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1430 0 0 {name=l189 lab=p2b}
C {devices/lab_pin.sym} 580 1460 0 0 {name=l190 lab=q2}
C {devices/lab_pin.sym} 620 1490 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 620 1460 0 0 {name=l192 lab=vss}
T {phase 2 delayed copy, L 0.8u pair for about 0.7 ns} 800 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1340 0 0 {name=MP25 l=0.8u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1310 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 780 1340 0 0 {name=l194 lab=m2}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l195 lab=s2a}
C {devices/lab_pin.sym} 820 1340 0 0 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1460 0 0 {name=MN25 l=0.8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l197 lab=s2a}
C {devices/lab_pin.sym} 780 1460 0 0 {name=l198 lab=m2}
C {devices/lab_pin.sym} 820 1490 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 820 1460 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1340 0 0 {name=MP26 l=0.8u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1310 0 0 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 980 1340 0 0 {name=l202 lab=s2a}
C {devices/lab_pin.sym} 1020 1370 0 0 {name=l203 lab=s2b}
C {devices/lab_pin.sym} 1020 1340 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1460 0 0 {name=MN26 l=0.8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1430 0 0 {name=l205 lab=s2b}
C {devices/lab_pin.sym} 980 1460 0 0 {name=l206 lab=s2a}
C {devices/lab_pin.sym} 1020 1490 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1020 1460 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1340 0 0 {name=MP27 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1310 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 1180 1340 0 0 {name=l210 lab=s2b}
C {devices/lab_pin.sym} 1220 1370 0 0 {name=l211 lab=s2c}
C {devices/lab_pin.sym} 1220 1340 0 0 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1460 0 0 {name=MN27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1430 0 0 {name=l213 lab=s2c}
C {devices/lab_pin.sym} 1180 1460 0 0 {name=l214 lab=s2b}
C {devices/lab_pin.sym} 1220 1490 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 1220 1460 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1340 0 0 {name=MP28 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1310 0 0 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 1380 1340 0 0 {name=l218 lab=s2c}
C {devices/lab_pin.sym} 1420 1370 0 0 {name=l219 lab=s2e}
C {devices/lab_pin.sym} 1420 1340 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1460 0 0 {name=MN28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1430 0 0 {name=l221 lab=s2e}
C {devices/lab_pin.sym} 1380 1460 0 0 {name=l222 lab=s2c}
C {devices/lab_pin.sym} 1420 1490 0 0 {name=l223 lab=vss}
C {devices/lab_pin.sym} 1420 1460 0 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1340 0 0 {name=MP29 l=0.13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1310 0 0 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 1580 1340 0 0 {name=l226 lab=s2e}
C {devices/lab_pin.sym} 1620 1370 0 0 {name=l227 lab=p2d}
C {devices/lab_pin.sym} 1620 1340 0 0 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1460 0 0 {name=MN29 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1430 0 0 {name=l229 lab=p2d}
C {devices/lab_pin.sym} 1580 1460 0 0 {name=l230 lab=s2e}
C {devices/lab_pin.sym} 1620 1490 0 0 {name=l231 lab=vss}
C {devices/lab_pin.sym} 1620 1460 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1340 0 0 {name=MP30 l=0.13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1310 0 0 {name=l233 lab=vdd}
C {devices/lab_pin.sym} 1780 1340 0 0 {name=l234 lab=s2c}
C {devices/lab_pin.sym} 1820 1370 0 0 {name=l235 lab=p2db}
C {devices/lab_pin.sym} 1820 1340 0 0 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1460 0 0 {name=MN30 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1430 0 0 {name=l237 lab=p2db}
C {devices/lab_pin.sym} 1780 1460 0 0 {name=l238 lab=s2c}
C {devices/lab_pin.sym} 1820 1490 0 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 1820 1460 0 0 {name=l240 lab=vss}
T {gap delay from the loaded p2d, L 1.5u pair for 1.7 ns} 2000 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1340 0 0 {name=MP31 l=1.5u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1310 0 0 {name=l241 lab=vdd}
C {devices/lab_pin.sym} 1980 1340 0 0 {name=l242 lab=p2d}
C {devices/lab_pin.sym} 2020 1370 0 0 {name=l243 lab=f2a}
C {devices/lab_pin.sym} 2020 1340 0 0 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1460 0 0 {name=MN31 l=1.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1430 0 0 {name=l245 lab=f2a}
C {devices/lab_pin.sym} 1980 1460 0 0 {name=l246 lab=p2d}
C {devices/lab_pin.sym} 2020 1490 0 0 {name=l247 lab=vss}
C {devices/lab_pin.sym} 2020 1460 0 0 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1340 0 0 {name=MP32 l=1.5u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 1310 0 0 {name=l249 lab=vdd}
C {devices/lab_pin.sym} 2180 1340 0 0 {name=l250 lab=f2a}
C {devices/lab_pin.sym} 2220 1370 0 0 {name=l251 lab=f2b}
C {devices/lab_pin.sym} 2220 1340 0 0 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1460 0 0 {name=MN32 l=1.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 1430 0 0 {name=l253 lab=f2b}
C {devices/lab_pin.sym} 2180 1460 0 0 {name=l254 lab=f2a}
C {devices/lab_pin.sym} 2220 1490 0 0 {name=l255 lab=vss}
C {devices/lab_pin.sym} 2220 1460 0 0 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1340 0 0 {name=MP33 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1310 0 0 {name=l257 lab=vdd}
C {devices/lab_pin.sym} 2380 1340 0 0 {name=l258 lab=f2b}
C {devices/lab_pin.sym} 2420 1370 0 0 {name=l259 lab=f2c}
C {devices/lab_pin.sym} 2420 1340 0 0 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1460 0 0 {name=MN33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1430 0 0 {name=l261 lab=f2c}
C {devices/lab_pin.sym} 2380 1460 0 0 {name=l262 lab=f2b}
C {devices/lab_pin.sym} 2420 1490 0 0 {name=l263 lab=vss}
C {devices/lab_pin.sym} 2420 1460 0 0 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1340 0 0 {name=MP34 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 1310 0 0 {name=l265 lab=vdd}
C {devices/lab_pin.sym} 2580 1340 0 0 {name=l266 lab=f2c}
C {devices/lab_pin.sym} 2620 1370 0 0 {name=l267 lab=fb2}
C {devices/lab_pin.sym} 2620 1340 0 0 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1460 0 0 {name=MN34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 1430 0 0 {name=l269 lab=fb2}
C {devices/lab_pin.sym} 2580 1460 0 0 {name=l270 lab=f2c}
C {devices/lab_pin.sym} 2620 1490 0 0 {name=l271 lab=vss}
C {devices/lab_pin.sym} 2620 1460 0 0 {name=l272 lab=vss}
T {reset buffers, 1.5u/4u for 100 fF} 0 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2040 0 0 {name=MP35 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2010 0 0 {name=l273 lab=vdd}
C {devices/lab_pin.sym} -20 2040 0 0 {name=l274 lab=rst_n}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l275 lab=ra}
C {devices/lab_pin.sym} 20 2040 0 0 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2160 0 0 {name=MN35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l277 lab=ra}
C {devices/lab_pin.sym} -20 2160 0 0 {name=l278 lab=rst_n}
C {devices/lab_pin.sym} 20 2190 0 0 {name=l279 lab=vss}
C {devices/lab_pin.sym} 20 2160 0 0 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2040 0 0 {name=MP36 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2010 0 0 {name=l281 lab=vdd}
C {devices/lab_pin.sym} 180 2040 0 0 {name=l282 lab=ra}
C {devices/lab_pin.sym} 220 2070 0 0 {name=l283 lab=rb}
C {devices/lab_pin.sym} 220 2040 0 0 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2160 0 0 {name=MN36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2130 0 0 {name=l285 lab=rb}
C {devices/lab_pin.sym} 180 2160 0 0 {name=l286 lab=ra}
C {devices/lab_pin.sym} 220 2190 0 0 {name=l287 lab=vss}
C {devices/lab_pin.sym} 220 2160 0 0 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2040 0 0 {name=MP37 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2010 0 0 {name=l289 lab=vdd}
C {devices/lab_pin.sym} 380 2040 0 0 {name=l290 lab=rb}
C {devices/lab_pin.sym} 420 2070 0 0 {name=l291 lab=rst}
C {devices/lab_pin.sym} 420 2040 0 0 {name=l292 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2160 0 0 {name=MN37 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2130 0 0 {name=l293 lab=rst}
C {devices/lab_pin.sym} 380 2160 0 0 {name=l294 lab=rb}
C {devices/lab_pin.sym} 420 2190 0 0 {name=l295 lab=vss}
C {devices/lab_pin.sym} 420 2160 0 0 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2040 0 0 {name=MP38 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2010 0 0 {name=l297 lab=vdd}
C {devices/lab_pin.sym} 580 2040 0 0 {name=l298 lab=ra}
C {devices/lab_pin.sym} 620 2070 0 0 {name=l299 lab=rstb}
C {devices/lab_pin.sym} 620 2040 0 0 {name=l300 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2160 0 0 {name=MN38 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2130 0 0 {name=l301 lab=rstb}
C {devices/lab_pin.sym} 580 2160 0 0 {name=l302 lab=ra}
C {devices/lab_pin.sym} 620 2190 0 0 {name=l303 lab=vss}
C {devices/lab_pin.sym} 620 2160 0 0 {name=l304 lab=vss}
