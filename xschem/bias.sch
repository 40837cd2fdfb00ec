v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -400 -200 0 0 {name=p1 lab=vbp}
C {devices/opin.sym} -400 -180 0 0 {name=p2 lab=vbpc}
C {devices/opin.sym} -400 -160 0 0 {name=p3 lab=vbnc}
C {devices/opin.sym} -400 -140 0 0 {name=p4 lab=vbn}
C {devices/opin.sym} -400 -120 0 0 {name=p5 lab=vcmi}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -80 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3 l=1u w=6.25u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l10 lab=nb1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l11 lab=vdd}
T {mirror into M1} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M4 l=1u w=6.25u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 320 30 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 320 0 0 0 {name=l15 lab=vdd}
T {reference diode, density of the OTA sources} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M1 l=0.5u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l16 lab=nb1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l17 lab=nb1}
C {devices/lab_pin.sym} 620 30 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l19 lab=vss}
T {beta-multiplier unit} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M2 l=0.5u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l20 lab=vbp}
C {devices/lab_pin.sym} 880 0 0 0 {name=l21 lab=nb1}
C {devices/lab_pin.sym} 920 30 0 0 {name=l22 lab=ns}
C {devices/lab_pin.sym} 920 0 0 0 {name=l23 lab=vss}
T {four units: K = 4} 940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R1 w=0.5u l=38u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l24 lab=ns}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l25 lab=vss}
T {20 kohm, 4 uA at tt} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l28 lab=su}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l29 lab=vdd}
T {weak pull-up, long L} 1540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M6 l=0.5u w=0.62u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l30 lab=su}
C {devices/lab_pin.sym} -20 260 0 0 {name=l31 lab=nb1}
C {devices/lab_pin.sym} 20 290 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 20 260 0 0 {name=l33 lab=vss}
T {live detector: half of M1} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=M7 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 0 {name=l34 lab=vbp}
C {devices/lab_pin.sym} 280 260 0 0 {name=l35 lab=su}
C {devices/lab_pin.sym} 320 290 0 0 {name=l36 lab=nb1}
C {devices/lab_pin.sym} 320 260 0 0 {name=l37 lab=vss}
T {start-up injector, off when live} 340 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=M8 l=1u w=6.25u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 580 260 0 0 {name=l39 lab=vbp}
C {devices/lab_pin.sym} 620 290 0 0 {name=l40 lab=vbn}
C {devices/lab_pin.sym} 620 260 0 0 {name=l41 lab=vdd}
T {4 uA into the vbn diode} 640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=M9 l=1u w=21u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 0 {name=l42 lab=vbn}
C {devices/lab_pin.sym} 880 260 0 0 {name=l43 lab=vbn}
C {devices/lab_pin.sym} 920 290 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 920 260 0 0 {name=l45 lab=vss}
T {CMFB reference: the OTA outputs settle a few mV above vcm; at the sinks own density (15.2 um) the swing at ff_1v26_85c fell by 25 to 50 mV} 940 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=M10 l=1u w=6.25u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l47 lab=vbp}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l48 lab=vbnc}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l49 lab=vdd}
T {4 uA into the vbnc stack} 1240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 0 0 {name=M11 l=1u w=8.8u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l50 lab=vbnc}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l51 lab=vbnc}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l52 lab=xn}
C {devices/lab_pin.sym} 1520 260 0 0 {name=l53 lab=vss}
T {density of the NMOS cascodes} 1540 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=R2 w=0.5u l=107u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 0 490 0 0 {name=l54 lab=xn}
C {devices/lab_pin.sym} 0 550 0 0 {name=l55 lab=vss}
T {fold node at 0.25 V} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 520 0 0 {name=M12 l=1u w=31.25u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 280 520 0 0 {name=l57 lab=vbp}
C {devices/lab_pin.sym} 320 550 0 0 {name=l58 lab=vcmi}
C {devices/lab_pin.sym} 320 520 0 0 {name=l59 lab=vdd}
T {20 uA into the vcmi resistor: a 11 kohm source takes the reset transient} 340 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 520 0 0 {name=R3 w=0.5u l=20.8u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 600 490 0 0 {name=l60 lab=vcmi}
C {devices/lab_pin.sym} 600 550 0 0 {name=l61 lab=vss}
T {vcmi 0.25 V at tt} 640 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 520 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 490 0 0 {name=l62 lab=vcmi}
C {devices/lab_pin.sym} 900 550 0 0 {name=l63 lab=vss}
T {vcmi decoupling, 1 pF} 940 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=M13 l=0.5u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l64 lab=vbpc}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l65 lab=nb1}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l67 lab=vss}
T {4 uA out of the vbpc stack} 1240 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 520 0 0 {name=M14 l=0.7u w=7.7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 490 0 0 {name=l68 lab=xp}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l69 lab=vbpc}
C {devices/lab_pin.sym} 1520 550 0 0 {name=l70 lab=vbpc}
C {devices/lab_pin.sym} 1520 520 0 0 {name=l71 lab=vdd}
T {density of the PMOS cascodes} 1540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=R4 w=0.5u l=77u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 0 750 0 0 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 0 810 0 0 {name=l73 lab=xp}
T {top sources at 0.16 V} 40 710 0 0 0.2 0.2 {}
