v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {TOP-PLATE SWITCHES} 0 -360 0 0 0.4 0.4 {}
T {at vcmi, so plain nmos; 4u: 0.3 ns on 1 pF at ss} 0 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -240 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l1 lab=topp}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l2 lab=p1}
C {devices/lab_pin.sym} 20 -210 0 0 {name=l3 lab=vcmi}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -240 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l5 lab=topn}
C {devices/lab_pin.sym} 180 -240 0 0 {name=l6 lab=p1}
C {devices/lab_pin.sym} 220 -210 0 0 {name=l7 lab=vcmi}
C {devices/lab_pin.sym} 220 -240 0 0 {name=l8 lab=vss}
T {to the summing node in phase 2; in the feedback path, so 4u} 400 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -240 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l9 lab=topp}
C {devices/lab_pin.sym} 380 -240 0 0 {name=l10 lab=p2}
C {devices/lab_pin.sym} 420 -210 0 0 {name=l11 lab=sump}
C {devices/lab_pin.sym} 420 -240 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -240 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l13 lab=topn}
C {devices/lab_pin.sym} 580 -240 0 0 {name=l14 lab=p2}
C {devices/lab_pin.sym} 620 -210 0 0 {name=l15 lab=sumn}
C {devices/lab_pin.sym} 620 -240 0 0 {name=l16 lab=vss}
T {RESET} 0 -80 0 0 0.4 0.4 {}
T {summing nodes to vcmi while rst is high; static, so 1u} 0 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 10 0 0 {name=l17 lab=sump}
C {devices/lab_pin.sym} -20 40 0 0 {name=l18 lab=rst}
C {devices/lab_pin.sym} 20 70 0 0 {name=l19 lab=vcmi}
C {devices/lab_pin.sym} 20 40 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 40 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 10 0 0 {name=l21 lab=sumn}
C {devices/lab_pin.sym} 180 40 0 0 {name=l22 lab=rst}
C {devices/lab_pin.sym} 220 70 0 0 {name=l23 lab=vcmi}
C {devices/lab_pin.sym} 220 40 0 0 {name=l24 lab=vss}
T {outputs shorted p to n while rst is high: a transmission gate, as the outputs sit at mid-rail; it carries only differential current, since the CMFB keeps running in reset, so 1u} 400 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 40 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 10 0 0 {name=l25 lab=outn}
C {devices/lab_pin.sym} 380 40 0 0 {name=l26 lab=rst}
C {devices/lab_pin.sym} 420 70 0 0 {name=l27 lab=outp}
C {devices/lab_pin.sym} 420 40 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 40 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 10 0 0 {name=l29 lab=outn}
C {devices/lab_pin.sym} 580 40 0 0 {name=l30 lab=rstb}
C {devices/lab_pin.sym} 620 70 0 0 {name=l31 lab=outp}
C {devices/lab_pin.sym} 620 40 0 0 {name=l32 lab=vdd}
T {as M7} 640 20 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=topp}
C {devices/iopin.sym} -200 -280 0 0 {name=p2 lab=topn}
C {devices/iopin.sym} -200 -260 0 0 {name=p3 lab=sump}
C {devices/iopin.sym} -200 -240 0 0 {name=p4 lab=sumn}
C {devices/iopin.sym} -200 -220 0 0 {name=p5 lab=vcmi}
C {devices/iopin.sym} -200 -180 0 0 {name=p6 lab=outp}
C {devices/iopin.sym} -200 -160 0 0 {name=p7 lab=outn}
C {devices/ipin.sym} -200 -140 0 0 {name=p9 lab=p1}
C {devices/ipin.sym} -200 -120 0 0 {name=p10 lab=p2}
C {devices/ipin.sym} -200 -100 0 0 {name=p11 lab=rst}
C {devices/ipin.sym} -200 -80 0 0 {name=p8 lab=rstb}
C {devices/iopin.sym} -200 -60 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -200 -40 0 0 {name=p12 lab=vss}
