v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -600 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -580 0 0 {name=p2 lab=gate}
C {devices/ipin.sym} -300 -560 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -300 -540 0 0 {name=p4 lab=enb}
C {devices/iopin.sym} -300 -520 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -500 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=top}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=bot}
T {0.94 pF, about ten times the gate load} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l4 lab=gate}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l5 lab=top}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l6 lab=top}
T {charger, off once the gate is boosted} 240 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l7 lab=bot}
C {devices/lab_pin.sym} 180 200 0 0 {name=l8 lab=enb}
C {devices/lab_pin.sym} 220 230 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 220 200 0 0 {name=l10 lab=vss}
T {bottom plate to vss while disabled} 240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l11 lab=gate}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l12 lab=pg}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l13 lab=top}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l14 lab=top}
T {pass device, 80 fF of gate in under 1 ns} 640 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l15 lab=in}
C {devices/lab_pin.sym} 580 200 0 0 {name=l16 lab=gate}
C {devices/lab_pin.sym} 620 230 0 0 {name=l17 lab=bot}
C {devices/lab_pin.sym} 620 200 0 0 {name=l18 lab=vss}
T {bottom plate follows in} 640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l19 lab=pg}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l20 lab=gate}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l21 lab=top}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l22 lab=top}
T {holds pg at top while disabled} 1040 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l23 lab=pg}
C {devices/lab_pin.sym} 980 200 0 0 {name=l24 lab=gate}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l25 lab=bot}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l27 lab=pg}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l28 lab=en}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l29 lab=bot}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l30 lab=vss}
T {pg to the bottom plate, M7 starts it, M6 holds it} 1040 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l32 lab=en}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l33 lab=pg}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l34 lab=vdd}
T {lifts pg at turn-off, so M3 stops draining the capacitor} 1240 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 0 {name=l35 lab=gate}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1620 -70 0 0 {name=l37 lab=mid}
C {devices/lab_pin.sym} 1620 -100 0 0 {name=l38 lab=vss}
T {cascode keeps M9 within VDD} 1640 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l39 lab=mid}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l40 lab=enb}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l42 lab=vss}
