v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} -260 -20 2 1 {name=CP model=cap_cmim w=4.03u l=4.03u m=8 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 260 -20 2 0 {name=CN model=cap_cmim w=4.03u l=4.03u m=8 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 -300 2 1 {name=MSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -300 2 0 {name=MSN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -180 0 0 {name=MSH l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/iopin.sym} -760 -400 0 0 {name=p1 lab=topp}
C {devices/iopin.sym} -760 -380 0 0 {name=p2 lab=topn}
C {devices/ipin.sym} -760 -360 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -760 -340 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -760 -320 0 0 {name=p5 lab=ginp}
C {devices/ipin.sym} -760 -300 0 0 {name=p6 lab=ginn}
C {devices/ipin.sym} -760 -280 0 0 {name=p7 lab=gsh}
C {devices/iopin.sym} -760 -260 0 0 {name=p8 lab=bp}
C {devices/iopin.sym} -760 -240 0 0 {name=p9 lab=vss}
C {devices/lab_pin.sym} -260 -370 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -300 -300 0 0 {name=l2 sig_type=std_logic lab=ginp}
C {devices/lab_pin.sym} -200 -300 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -260 50 0 0 {name=l4 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 260 -370 0 1 {name=l5 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 300 -300 0 1 {name=l6 sig_type=std_logic lab=ginn}
C {devices/lab_pin.sym} 200 -300 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 50 0 1 {name=l8 sig_type=std_logic lab=topn}
C {devices/lab_wire.sym} -200 -120 0 1 {name=l9 sig_type=std_logic lab=bp}
C {devices/lab_wire.sym} 200 -240 0 0 {name=l10 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} -40 -180 0 0 {name=l11 sig_type=std_logic lab=gsh}
C {devices/lab_pin.sym} 60 -180 0 1 {name=l12 sig_type=std_logic lab=vss}
N -260 -330 -260 -370 {}
N -260 -300 -200 -300 {}
N -260 10 -260 50 {}
N 260 -330 260 -370 {}
N 260 -300 200 -300 {}
N 260 10 260 50 {}
N -260 -270 -260 -120 {}
N -260 -120 -260 -50 {}
N 260 -270 260 -240 {}
N 260 -240 260 -50 {}
N 0 -150 0 -120 {}
N 0 -120 -200 -120 {}
N -200 -120 -260 -120 {}
N 0 -210 0 -240 {}
N 0 -240 200 -240 {}
N 200 -240 260 -240 {}
N 0 -180 60 -180 {}
T {PORTS} -800 -500 0 0 0.4 0.4 {}
T {bootstrapped x1 switch, 1u: 0.5 kohm on 200 fF} -480 -430 0 0 0.2 0.2 {}
T {bootstrapped x1 switch, 1u: 0.5 kohm on 200 fF} 480 -430 0 1 0.2 0.2 {}
T {p-to-n short in phase 2, bootstrapped from bp, 1u} -150 -100 0 0 0.2 0.2 {}
T {Ci2: eight 25 fF units, beside the eight DAC units, so x1 sees (200 + 200)/Cf2 = 2} -250 90 0 0 0.2 0.2 {}
