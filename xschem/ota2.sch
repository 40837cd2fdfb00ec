v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -2100 -640 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -2100 -620 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -2100 -600 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -2100 -580 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -2100 -560 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -2100 -540 0 0 {name=p6 lab=vbp}
C {devices/ipin.sym} -2100 -520 0 0 {name=p7 lab=vbpc}
C {devices/ipin.sym} -2100 -500 0 0 {name=p8 lab=vbnc}
C {devices/ipin.sym} -2100 -480 0 0 {name=p9 lab=vbn}
C {devices/ipin.sym} -2100 -460 0 0 {name=p10 lab=p1}
C {devices/ipin.sym} -2100 -440 0 0 {name=p11 lab=p1b}
C {devices/ipin.sym} -2100 -420 0 0 {name=p12 lab=p2}
C {devices/ipin.sym} -2100 -400 0 0 {name=p13 lab=p2b}
C {devices/iopin.sym} -2100 -380 0 0 {name=p16 lab=cmc}
C {devices/iopin.sym} -2100 -360 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -2100 -340 0 0 {name=p15 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -560 0 0 {name=M1 l=1u w=140u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -300 0 1 {name=M2 l=0.5u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -300 0 0 {name=M3 l=0.5u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 -140 0 1 {name=M4 l=2u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -140 0 0 {name=M5 l=2u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 -300 0 0 {name=M6 l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -300 0 1 {name=M7 l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 -560 0 0 {name=M8 l=2u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -560 0 1 {name=M9 l=2u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 -420 0 0 {name=M10 l=0.5u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -420 0 1 {name=M11 l=0.5u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1440 -560 0 0 {name=M24 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1440 -140 0 0 {name=M25 l=2u w=5.85u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -960 -560 0 0 {name=M26 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -960 -140 0 0 {name=M27 l=1u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1640 -140 0 1 {name=M28 l=2u w=5.85u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1680 -560 0 0 {name=M29 l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -140 0 0 {name=M30 l=2u w=5.85u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -560 0 0 {name=M31 l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1100 -370 0 0 {name=C1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1100 -230 2 1 {name=C2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1600 -460 0 0 {name=C3 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1600 -140 2 1 {name=C4 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -560 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -560 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -40 2 1 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -40 2 1 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -350 2 1 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -250 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -560 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -560 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -40 2 1 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -40 2 1 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -350 2 1 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -250 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -600 -490 0 0 {name=l1 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} -540 -420 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -510 -360 0 1 {name=l3 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -540 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -600 -220 0 0 {name=l5 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} -640 -560 0 0 {name=l6 sig_type=std_logic lab=vsp}
C {devices/lab_pin.sym} -640 -420 0 0 {name=l7 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} -640 -300 0 0 {name=l8 sig_type=std_logic lab=vnc}
C {devices/lab_pin.sym} -180 -300 0 0 {name=l9 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 600 -490 0 1 {name=l10 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 540 -420 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 510 -360 0 0 {name=l12 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 540 -300 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 -220 0 1 {name=l14 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 640 -560 0 1 {name=l15 sig_type=std_logic lab=vsp}
C {devices/lab_pin.sym} 640 -420 0 1 {name=l16 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 640 -300 0 1 {name=l17 sig_type=std_logic lab=vnc}
C {devices/lab_pin.sym} 180 -300 0 1 {name=l18 sig_type=std_logic lab=inp}
C {devices/lab_wire.sym} 0 -140 0 0 {name=l19 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 0 -470 0 1 {name=l20 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} -40 -560 0 0 {name=l21 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -1660 -400 0 1 {name=l22 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} -1460 -560 0 0 {name=l23 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -1420 -400 0 1 {name=l24 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} -1180 -400 0 1 {name=l25 sig_type=std_logic lab=vsp}
C {devices/lab_pin.sym} -980 -560 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -940 -400 0 1 {name=l27 sig_type=std_logic lab=vnc}
C {devices/lab_pin.sym} -1760 -640 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1760 -60 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 -560 0 0 {name=l30 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1260 -560 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 -560 0 0 {name=l32 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 1540 -560 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 -560 0 0 {name=l34 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1820 -560 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 -560 0 0 {name=l36 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 2100 -560 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 -610 0 1 {name=l38 sig_type=std_logic lab=vcm}
C {devices/lab_wire.sym} 1340 -510 0 1 {name=l39 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1440 -350 0 0 {name=l40 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1540 -350 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -350 0 0 {name=l42 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1820 -350 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1540 -400 0 0 {name=l44 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1160 -40 0 0 {name=l45 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1260 -40 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 -40 0 0 {name=l47 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 1540 -40 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 -40 0 0 {name=l49 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1820 -40 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 -40 0 0 {name=l51 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 2100 -40 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 10 0 1 {name=l53 sig_type=std_logic lab=vcm}
C {devices/lab_wire.sym} 1340 -90 0 1 {name=l54 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1440 -250 0 0 {name=l55 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1540 -250 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -250 0 0 {name=l57 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1820 -250 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1540 -200 0 0 {name=l59 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1840 -300 0 1 {name=l60 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 1100 -300 0 0 {name=l61 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 1000 -610 0 0 {name=l62 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1000 10 0 0 {name=l63 sig_type=std_logic lab=outn}
N -600 -640 -600 -590 {}
N -600 -590 -600 -560 {}
N -600 -530 -600 -490 {}
N -600 -490 -600 -450 {}
N -600 -420 -540 -420 {}
N -600 -390 -600 -360 {}
N -600 -360 -600 -330 {}
N -600 -360 -510 -360 {}
N -600 -300 -540 -300 {}
N -600 -270 -600 -240 {}
N -600 -240 -600 -220 {}
N -600 -220 -600 -170 {}
N -600 -140 -600 -110 {}
N -600 -110 -600 -60 {}
N -560 -140 0 -140 {}
N -140 -300 -140 -330 {}
N -140 -330 -140 -380 {}
N -140 -380 0 -380 {}
N -140 -270 -140 -240 {}
N -140 -240 -600 -240 {}
N 600 -640 600 -590 {}
N 600 -590 600 -560 {}
N 600 -530 600 -490 {}
N 600 -490 600 -450 {}
N 600 -420 540 -420 {}
N 600 -390 600 -360 {}
N 600 -360 600 -330 {}
N 600 -360 510 -360 {}
N 600 -300 540 -300 {}
N 600 -270 600 -240 {}
N 600 -240 600 -220 {}
N 600 -220 600 -170 {}
N 600 -140 600 -110 {}
N 600 -110 600 -60 {}
N 560 -140 0 -140 {}
N 140 -300 140 -330 {}
N 140 -330 140 -380 {}
N 140 -380 0 -380 {}
N 140 -270 140 -240 {}
N 140 -240 600 -240 {}
N 0 -640 0 -590 {}
N 0 -590 0 -560 {}
N 0 -530 0 -470 {}
N 0 -470 0 -380 {}
N -1660 -640 -1660 -590 {}
N -1660 -590 -1660 -560 {}
N -1660 -140 -1660 -110 {}
N -1660 -110 -1660 -60 {}
N -1700 -560 -1700 -500 {}
N -1700 -500 -1660 -500 {}
N -1660 -530 -1660 -500 {}
N -1660 -500 -1660 -400 {}
N -1660 -400 -1660 -170 {}
N -1420 -640 -1420 -590 {}
N -1420 -590 -1420 -560 {}
N -1420 -140 -1420 -110 {}
N -1420 -110 -1420 -60 {}
N -1420 -530 -1420 -400 {}
N -1420 -400 -1420 -200 {}
N -1420 -200 -1420 -170 {}
N -1460 -140 -1460 -200 {}
N -1460 -200 -1420 -200 {}
N -1180 -640 -1180 -590 {}
N -1180 -590 -1180 -560 {}
N -1180 -140 -1180 -110 {}
N -1180 -110 -1180 -60 {}
N -1220 -560 -1220 -500 {}
N -1220 -500 -1180 -500 {}
N -1180 -530 -1180 -500 {}
N -1180 -500 -1180 -400 {}
N -1180 -400 -1180 -170 {}
N -940 -640 -940 -590 {}
N -940 -590 -940 -560 {}
N -940 -140 -940 -110 {}
N -940 -110 -940 -60 {}
N -940 -530 -940 -400 {}
N -940 -400 -940 -200 {}
N -940 -200 -940 -170 {}
N -980 -140 -980 -200 {}
N -980 -200 -940 -200 {}
N -1620 -140 -1620 -200 {}
N -1620 -200 -1460 -200 {}
N -1420 -200 -1220 -200 {}
N -1220 -200 -1220 -140 {}
N -1760 -640 -1660 -640 {}
N -1660 -640 -1420 -640 {}
N -1420 -640 -1180 -640 {}
N -1180 -640 -940 -640 {}
N -940 -640 -600 -640 {}
N -600 -640 0 -640 {}
N 0 -640 600 -640 {}
N -1760 -60 -1660 -60 {}
N -1660 -60 -1420 -60 {}
N -1420 -60 -1180 -60 {}
N -1180 -60 -940 -60 {}
N -940 -60 -600 -60 {}
N -600 -60 600 -60 {}
N 1200 -560 1260 -560 {}
N 1200 -590 1200 -610 {}
N 1200 -530 1200 -510 {}
N 1480 -560 1540 -560 {}
N 1480 -590 1480 -610 {}
N 1480 -530 1480 -510 {}
N 1760 -560 1820 -560 {}
N 1760 -590 1760 -610 {}
N 1760 -530 1760 -510 {}
N 2040 -560 2100 -560 {}
N 2040 -590 2040 -610 {}
N 2040 -530 2040 -510 {}
N 1100 -610 1200 -610 {}
N 1200 -610 1480 -610 {}
N 1760 -610 2040 -610 {}
N 2040 -610 2120 -610 {}
N 1200 -510 1340 -510 {}
N 1340 -510 1480 -510 {}
N 1480 -510 1600 -510 {}
N 1600 -510 1760 -510 {}
N 1760 -510 2040 -510 {}
N 1600 -510 1600 -490 {}
N 1600 -430 1600 -400 {}
N 1480 -350 1540 -350 {}
N 1480 -380 1480 -400 {}
N 1760 -350 1820 -350 {}
N 1760 -380 1760 -400 {}
N 1480 -400 1540 -400 {}
N 1540 -400 1600 -400 {}
N 1600 -400 1760 -400 {}
N 1480 -320 1480 -300 {}
N 1760 -320 1760 -300 {}
N 1200 -40 1260 -40 {}
N 1200 -10 1200 10 {}
N 1200 -70 1200 -90 {}
N 1480 -40 1540 -40 {}
N 1480 -10 1480 10 {}
N 1480 -70 1480 -90 {}
N 1760 -40 1820 -40 {}
N 1760 -10 1760 10 {}
N 1760 -70 1760 -90 {}
N 2040 -40 2100 -40 {}
N 2040 -10 2040 10 {}
N 2040 -70 2040 -90 {}
N 1100 10 1200 10 {}
N 1200 10 1480 10 {}
N 1760 10 2040 10 {}
N 2040 10 2120 10 {}
N 1200 -90 1340 -90 {}
N 1340 -90 1480 -90 {}
N 1480 -90 1600 -90 {}
N 1600 -90 1760 -90 {}
N 1760 -90 2040 -90 {}
N 1600 -90 1600 -110 {}
N 1600 -170 1600 -200 {}
N 1480 -250 1540 -250 {}
N 1480 -220 1480 -200 {}
N 1760 -250 1820 -250 {}
N 1760 -220 1760 -200 {}
N 1480 -200 1540 -200 {}
N 1540 -200 1600 -200 {}
N 1600 -200 1760 -200 {}
N 1480 -280 1480 -300 {}
N 1760 -280 1760 -300 {}
N 1100 -300 1480 -300 {}
N 1760 -300 1840 -300 {}
N 1100 -610 1100 -400 {}
N 1100 -340 1100 -300 {}
N 1100 -260 1100 -300 {}
N 1100 -200 1100 10 {}
N 1000 -610 1100 -610 {}
N 1000 10 1100 10 {}
T {PORTS} -2140 -790 0 0 0.4 0.4 {}
T {BIAS} -1700 -790 0 0 0.4 0.4 {}
T {FOLDED CASCODE} -580 -790 0 0 0.4 0.4 {}
T {INPUT PAIR} -90 -450 0 0 0.4 0.4 {}
T {CMFB} 1060 -790 0 0 0.4 0.4 {}
T {top sources at their saturation voltage} -1680 -690 0 0 0.2 0.2 {}
T {7 uA at tt from vbp} -1440 -710 0 0 0.2 0.2 {}
T {top-source density below that of vbp, for swing at 1.14 V} -1200 -690 0 0 0.2 0.2 {}
T {7 uA at tt into M27} -960 -710 0 0 0.2 0.2 {}
T {8 uA at tt out of M29} -1680 -40 0 0 0.2 0.2 {}
T {sink density, CMFB reference} -1440 -20 0 0 0.2 0.2 {}
T {8 uA at tt out of M31} -1200 -40 0 0 0.2 0.2 {}
T {fold nodes 40 to 55 mV above the sinks' saturation voltage} -960 -20 0 0 0.2 0.2 {}
T {tail, about 95 uA at tt and 65 uA at ss, for int2 slewing on its extracted load} 20 -710 0 0 0.2 0.2 {}
T {top source, at least 0.6 of the tail, 480 um2 for flicker} -580 -690 0 0 0.2 0.2 {}
T {PMOS cascode, wide and short for swing} -570 -470 0 0 0.2 0.2 {}
T {NMOS cascode, weak inversion for a low saturation voltage} -570 -350 0 0 0.2 0.2 {}
T {folding sink, gm/Id 10 at 85 C, long for flicker} -580 -40 0 0 0.2 0.2 {}
T {15 um2 each, int2 noise is shaped} -150 -230 0 1 0.2 0.2 {}
T {top source, at least 0.6 of the tail, 480 um2 for flicker} 580 -690 0 1 0.2 0.2 {}
T {PMOS cascode, wide and short for swing} 570 -470 0 1 0.2 0.2 {}
T {NMOS cascode, weak inversion for a low saturation voltage} 570 -350 0 1 0.2 0.2 {}
T {folding sink, gm/Id 10 at 85 C, long for flicker} 580 -40 0 1 0.2 0.2 {}
T {15 um2 each, int2 noise is shaped} 150 -230 0 0 0.2 0.2 {}
T {transfer switch, minimum, common-mode charge only} 1160 -650 0 0 0.2 0.2 {}
T {transfer switch, minimum} 1440 -670 0 0 0.2 0.2 {}
T {refresh switch to vcm, minimum} 1720 -650 0 0 0.2 0.2 {}
T {refresh switch to vcm, minimum} 2000 -670 0 0 0.2 0.2 {}
T {CMFB refresh, 25 fF} 1680 -475 0 0 0.2 0.2 {}
T {transfer switch, minimum} 1420 -320 0 1 0.2 0.2 {}
T {refresh switch to vsn, minimum} 1840 -320 0 0 0.2 0.2 {}
T {transfer switch, minimum} 1160 40 0 0 0.2 0.2 {}
T {transfer switch, minimum} 1440 60 0 0 0.2 0.2 {}
T {refresh switch to vcm, minimum} 1720 40 0 0 0.2 0.2 {}
T {refresh switch to vcm, minimum} 2000 60 0 0 0.2 0.2 {}
T {CMFB refresh, 25 fF} 1680 -135 0 0 0.2 0.2 {}
T {transfer switch, minimum} 1420 -290 0 1 0.2 0.2 {}
T {refresh switch to vsn, minimum} 1840 -290 0 0 0.2 0.2 {}
T {CMFB sense, 55 fF} 1170 -385 0 0 0.2 0.2 {}
T {CMFB sense, 55 fF} 1170 -225 0 0 0.2 0.2 {}
