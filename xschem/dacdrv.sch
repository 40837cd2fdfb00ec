v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {selb inverter} -40 -320 0 0 0.3 0.3 {}
T {gpp = nand(p2d, sel): p-side unit to vrefp} 160 -320 0 0 0.3 0.3 {}
T {gpn = nor(p2db, sel): p-side unit to vrefn} 560 -320 0 0 0.3 0.3 {}
T {gnp = nand(p2d, selb): n-side unit to vrefp} 960 -320 0 0 0.3 0.3 {}
T {gnn = nor(p2db, selb): n-side unit to vrefn} 1360 -320 0 0 0.3 0.3 {}
T {each output drives one int1 and one int2 switch gate, about 8 fF with wire} 160 -360 0 0 0.3 0.3 {}
T {1u: twice the nmos for equal edges} 40 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=MP9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l2 lab=sel}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l3 lab=selb}
C {devices/lab_pin.sym} 20 -160 0 0 {name=l4 lab=vdd}
T {0.5u: drives four gate inputs} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=selb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=sel}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {parallel pull-up, 1u} 200 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -160 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -190 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l10 lab=p2d}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l11 lab=gpp}
C {devices/lab_pin.sym} 220 -160 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -160 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -190 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 340 -160 0 0 {name=l14 lab=sel}
C {devices/lab_pin.sym} 380 -130 0 0 {name=l15 lab=gpp}
C {devices/lab_pin.sym} 380 -160 0 0 {name=l16 lab=vdd}
T {series pull-down, 1u} 200 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l17 lab=gpp}
C {devices/lab_pin.sym} 180 0 0 0 {name=l18 lab=p2d}
C {devices/lab_pin.sym} 220 30 0 0 {name=l19 lab=xp}
C {devices/lab_pin.sym} 220 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l21 lab=xp}
C {devices/lab_pin.sym} 340 0 0 0 {name=l22 lab=sel}
C {devices/lab_pin.sym} 380 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=l24 lab=vss}
T {series pull-up, 2u} 600 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -160 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -190 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 580 -160 0 0 {name=l26 lab=p2db}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l27 lab=yp}
C {devices/lab_pin.sym} 620 -160 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -160 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -190 0 0 {name=l29 lab=yp}
C {devices/lab_pin.sym} 740 -160 0 0 {name=l30 lab=sel}
C {devices/lab_pin.sym} 780 -130 0 0 {name=l31 lab=gpn}
C {devices/lab_pin.sym} 780 -160 0 0 {name=l32 lab=vdd}
T {parallel pull-down, 0.5u} 600 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l33 lab=gpn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l34 lab=p2db}
C {devices/lab_pin.sym} 620 30 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 0 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l37 lab=gpn}
C {devices/lab_pin.sym} 740 0 0 0 {name=l38 lab=sel}
C {devices/lab_pin.sym} 780 30 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 780 0 0 0 {name=l40 lab=vss}
T {parallel pull-up, 1u} 1000 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -160 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -190 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 980 -160 0 0 {name=l42 lab=p2d}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l43 lab=gnp}
C {devices/lab_pin.sym} 1020 -160 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -160 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -190 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1140 -160 0 0 {name=l46 lab=selb}
C {devices/lab_pin.sym} 1180 -130 0 0 {name=l47 lab=gnp}
C {devices/lab_pin.sym} 1180 -160 0 0 {name=l48 lab=vdd}
T {series pull-down, 1u} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l49 lab=gnp}
C {devices/lab_pin.sym} 980 0 0 0 {name=l50 lab=p2d}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l51 lab=xn}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 0 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -30 0 0 {name=l53 lab=xn}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l54 lab=selb}
C {devices/lab_pin.sym} 1180 30 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l56 lab=vss}
T {series pull-up, 2u} 1400 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -160 0 0 {name=MP7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -190 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1380 -160 0 0 {name=l58 lab=p2db}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l59 lab=yn}
C {devices/lab_pin.sym} 1420 -160 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -160 0 0 {name=MP8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -190 0 0 {name=l61 lab=yn}
C {devices/lab_pin.sym} 1540 -160 0 0 {name=l62 lab=selb}
C {devices/lab_pin.sym} 1580 -130 0 0 {name=l63 lab=gnn}
C {devices/lab_pin.sym} 1580 -160 0 0 {name=l64 lab=vdd}
T {parallel pull-down, 0.5u} 1400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l65 lab=gnn}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l66 lab=p2db}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MN8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l69 lab=gnn}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l70 lab=selb}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l72 lab=vss}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=sel}
C {devices/ipin.sym} -200 -280 0 0 {name=p2 lab=p2d}
C {devices/ipin.sym} -200 -260 0 0 {name=p3 lab=p2db}
C {devices/opin.sym} -200 -240 0 0 {name=p4 lab=gpp}
C {devices/opin.sym} -200 -220 0 0 {name=p5 lab=gpn}
C {devices/opin.sym} -200 -200 0 0 {name=p6 lab=gnp}
C {devices/opin.sym} -200 -180 0 0 {name=p7 lab=gnn}
C {devices/iopin.sym} -200 -160 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -200 -140 0 0 {name=p9 lab=vss}
