v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {P SIDE} 0 -360 0 0 0.4 0.4 {}
T {25 fF unit: eight make Cd2 = 200 fF} 40 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -260 0 0 {name=CP model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -290 0 0 {name=l1 lab=topp}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l2 lab=bp}
T {bootstrapped x1 switch: 1 kohm, 25 ps on 25 fF} 40 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MSP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l3 lab=bp}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l4 lab=ginp}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l5 lab=inp}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l6 lab=vss}
T {to vrefp: 4 kohm at ss on 25 fF} 240 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l7 lab=vrefp}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l8 lab=gpp}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l9 lab=bp}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l10 lab=vdd}
T {to vrefn: full gate drive, 0.5u} 440 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l11 lab=bp}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l12 lab=gpn}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l13 lab=vrefn}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l14 lab=vss}
T {N SIDE} 0 40 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 140 0 0 {name=CN model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 110 0 0 {name=l15 lab=topn}
C {devices/lab_pin.sym} 0 170 0 0 {name=l16 lab=bn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MSN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l17 lab=bn}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=ginn}
C {devices/lab_pin.sym} 20 330 0 0 {name=l19 lab=inn}
C {devices/lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l21 lab=vrefp}
C {devices/lab_pin.sym} 180 300 0 0 {name=l22 lab=gnp}
C {devices/lab_pin.sym} 220 330 0 0 {name=l23 lab=bn}
C {devices/lab_pin.sym} 220 300 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l25 lab=bn}
C {devices/lab_pin.sym} 380 300 0 0 {name=l26 lab=gnn}
C {devices/lab_pin.sym} 420 330 0 0 {name=l27 lab=vrefn}
C {devices/lab_pin.sym} 420 300 0 0 {name=l28 lab=vss}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=topp}
C {devices/iopin.sym} -200 -280 0 0 {name=p2 lab=topn}
C {devices/ipin.sym} -200 -260 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -200 -240 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -200 -220 0 0 {name=p5 lab=ginp}
C {devices/ipin.sym} -200 -200 0 0 {name=p6 lab=ginn}
C {devices/ipin.sym} -200 -180 0 0 {name=p7 lab=vrefp}
C {devices/ipin.sym} -200 -160 0 0 {name=p8 lab=vrefn}
C {devices/ipin.sym} -200 -140 0 0 {name=p9 lab=gpp}
C {devices/ipin.sym} -200 -120 0 0 {name=p10 lab=gpn}
C {devices/ipin.sym} -200 -100 0 0 {name=p11 lab=gnp}
C {devices/ipin.sym} -200 -80 0 0 {name=p12 lab=gnn}
C {devices/iopin.sym} -200 -60 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -200 -40 0 0 {name=p14 lab=vss}
