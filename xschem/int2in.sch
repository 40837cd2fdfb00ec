v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Ci2: eight 25 fF units, beside the eight DAC units, so x1 sees (200 + 200)/Cf2 = 2} 0 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -260 0 0 {name=CP model=cap_cmim w=4.03u l=4.03u m=8 spiceprefix=X}
C {devices/lab_pin.sym} 0 -290 0 0 {name=l1 lab=topp}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l2 lab=bp}
C {sg13g2_pr/cap_cmim.sym} 200 -260 0 0 {name=CN model=cap_cmim w=4.03u l=4.03u m=8 spiceprefix=X}
C {devices/lab_pin.sym} 200 -290 0 0 {name=l3 lab=topn}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l4 lab=bn}
T {bootstrapped x1 switches, 1u: 0.5 kohm on 200 fF} 0 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l5 lab=bp}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l6 lab=ginp}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l7 lab=inp}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MSN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l9 lab=bn}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l10 lab=ginn}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l11 lab=inn}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l12 lab=vss}
T {p-to-n short in phase 2, bootstrapped from bp, 1u} 400 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MSH l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l13 lab=bn}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l14 lab=gsh}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l15 lab=bp}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l16 lab=vss}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=topp}
C {devices/iopin.sym} -200 -280 0 0 {name=p2 lab=topn}
C {devices/ipin.sym} -200 -260 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -200 -240 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -200 -220 0 0 {name=p5 lab=ginp}
C {devices/ipin.sym} -200 -200 0 0 {name=p6 lab=ginn}
C {devices/ipin.sym} -200 -180 0 0 {name=p7 lab=gsh}
C {devices/iopin.sym} -200 -160 0 0 {name=p8 lab=bp}
C {devices/iopin.sym} -200 -140 0 0 {name=p9 lab=vss}
