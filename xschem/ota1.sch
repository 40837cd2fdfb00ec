v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -2200 -640 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -2200 -620 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -2200 -600 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -2200 -580 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -2200 -560 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -2200 -540 0 0 {name=p6 lab=vbp}
C {devices/ipin.sym} -2200 -520 0 0 {name=p7 lab=vbpc}
C {devices/ipin.sym} -2200 -500 0 0 {name=p8 lab=vbnc}
C {devices/ipin.sym} -2200 -480 0 0 {name=p9 lab=vbn}
C {devices/ipin.sym} -2200 -460 0 0 {name=p10 lab=p1}
C {devices/ipin.sym} -2200 -440 0 0 {name=p11 lab=p1b}
C {devices/ipin.sym} -2200 -420 0 0 {name=p12 lab=p2}
C {devices/ipin.sym} -2200 -400 0 0 {name=p13 lab=p2b}
C {devices/iopin.sym} -2200 -380 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -2200 -360 0 0 {name=p15 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -560 0 0 {name=M1 l=1u w=180u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -640 -560 0 0 {name=l1 sig_type=std_logic lab=vsp}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -300 0 1 {name=M2 l=0.25u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -600 -490 0 0 {name=l2 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} -640 -420 0 0 {name=l3 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} -540 -420 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -300 0 0 {name=M3 l=0.25u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -510 -360 0 1 {name=l5 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -540 -300 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 -140 0 1 {name=M4 l=2u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -600 -220 0 0 {name=l7 sig_type=std_logic lab=fp}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -140 0 0 {name=M5 l=2u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -300 0 0 {name=l8 sig_type=std_logic lab=inn}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 -300 0 0 {name=M6 l=0.5u w=50u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -960 -560 0 0 {name=l9 sig_type=std_logic lab=vsp}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -300 0 1 {name=M7 l=0.5u w=50u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 -560 0 0 {name=M8 l=1u w=110u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_wire.sym} -980 -480 0 0 {name=l10 sig_type=std_logic lab=btp}
C {devices/lab_pin.sym} -1080 -420 0 0 {name=l11 sig_type=std_logic lab=vfr}
C {devices/lab_pin.sym} -980 -420 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -860 -420 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -560 0 1 {name=M9 l=1u w=110u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -840 -140 0 0 {name=l14 sig_type=std_logic lab=vsn}
C {devices/lab_wire.sym} -700 -300 0 1 {name=l15 sig_type=std_logic lab=gbp}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 -420 0 0 {name=M10 l=0.5u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 -560 0 1 {name=l16 sig_type=std_logic lab=vsp}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -420 0 1 {name=M11 l=0.5u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 600 -490 0 1 {name=l17 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 640 -420 0 1 {name=l18 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 540 -420 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1600 -560 0 0 {name=M24 l=1u w=10.92u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 510 -360 0 0 {name=l20 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 540 -300 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1560 -140 0 1 {name=M25 l=2u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 600 -220 0 1 {name=l22 sig_type=std_logic lab=fn}
C {sg13g2_pr/sg13_lv_nmos.sym} -1440 -140 0 0 {name=M26 l=2u w=5.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -300 0 1 {name=l23 sig_type=std_logic lab=inp}
C {sg13g2_pr/sg13_lv_pmos.sym} -1440 -560 0 0 {name=M27 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 960 -560 0 1 {name=l24 sig_type=std_logic lab=vsp}
C {sg13g2_pr/sg13_lv_nmos.sym} -1280 -140 0 0 {name=M28 l=2u w=5.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1280 -560 0 0 {name=M29 l=1u w=4.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 980 -480 0 1 {name=l25 sig_type=std_logic lab=btn}
C {devices/lab_pin.sym} 1080 -420 0 1 {name=l26 sig_type=std_logic lab=vfr}
C {devices/lab_pin.sym} 980 -420 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 -420 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1720 -420 0 1 {name=M30 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 840 -140 0 1 {name=l29 sig_type=std_logic lab=vsn}
C {devices/lab_wire.sym} 700 -300 0 0 {name=l30 sig_type=std_logic lab=gbn}
C {sg13g2_pr/rppd.sym} -1740 -150 0 1 {name=R1 w=0.5u l=144u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} -40 -560 0 0 {name=l31 sig_type=std_logic lab=vsp}
C {devices/lab_pin.sym} 0 -470 0 1 {name=l32 sig_type=std_logic lab=ts}
C {devices/lab_wire.sym} 0 -140 0 0 {name=l33 sig_type=std_logic lab=cmc}
C {sg13g2_pr/cap_cmim.sym} 2300 -370 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1800 -420 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2300 -230 2 1 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1740 -300 0 0 {name=l35 sig_type=std_logic lab=vfr}
C {sg13g2_pr/cap_cmim.sym} 2800 -460 0 0 {name=C3 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1620 -560 0 0 {name=l36 sig_type=std_logic lab=vbp}
C {sg13g2_pr/cap_cmim.sym} 2800 -140 2 1 {name=C4 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1580 -400 0 1 {name=l37 sig_type=std_logic lab=vsn}
C {sg13g2_pr/cap_cmim.sym} 1500 -400 0 0 {name=C5 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1900 -200 2 1 {name=C6 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1420 -400 0 1 {name=l38 sig_type=std_logic lab=vsp}
C {sg13g2_pr/sg13_lv_pmos.sym} -780 -420 0 1 {name=M31 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1060 -420 0 0 {name=M32 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1260 -400 0 1 {name=l39 sig_type=std_logic lab=vpc}
C {sg13g2_pr/sg13_lv_nmos.sym} -820 -140 0 0 {name=M33 l=2u w=4.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -940 -560 0 0 {name=M34 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -420 0 0 {name=M35 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -420 0 1 {name=M36 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2360 -560 0 0 {name=l40 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2460 -560 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2640 -560 0 0 {name=l42 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 2740 -560 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2920 -560 0 0 {name=l44 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 3020 -560 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3200 -560 0 0 {name=l46 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 3300 -560 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3320 -610 0 1 {name=l48 sig_type=std_logic lab=vcm}
C {devices/lab_wire.sym} 2540 -510 0 1 {name=l49 sig_type=std_logic lab=ap}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -140 0 1 {name=M37 l=2u w=4.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -560 0 1 {name=M38 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2640 -350 0 0 {name=l50 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2740 -350 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 -560 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 -350 0 0 {name=l52 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 3020 -350 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 2740 -400 0 0 {name=l54 sig_type=std_logic lab=bp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 -560 2 1 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 -40 2 1 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 -40 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 -350 2 1 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2360 -40 0 0 {name=l55 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2460 -40 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2640 -40 0 0 {name=l57 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 2740 -40 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2920 -40 0 0 {name=l59 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 3020 -40 0 1 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3200 -40 0 0 {name=l61 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 3300 -40 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3320 10 0 1 {name=l63 sig_type=std_logic lab=vcm}
C {devices/lab_wire.sym} 2540 -90 0 1 {name=l64 sig_type=std_logic lab=an}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 -250 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 -560 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2640 -250 0 0 {name=l65 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2740 -250 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3220 -560 2 1 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 -250 0 0 {name=l67 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 3020 -250 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 2740 -200 0 0 {name=l69 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 3040 -300 0 1 {name=l70 sig_type=std_logic lab=vsn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 -40 2 1 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3220 -40 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2300 -300 0 0 {name=l71 sig_type=std_logic lab=cmc}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 -350 2 1 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 -250 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -610 0 0 {name=l72 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1460 10 0 0 {name=l73 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -1820 -640 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1820 -60 0 0 {name=l75 sig_type=std_logic lab=vss}
N -600 -590 -600 -640 {}
N -600 -560 -600 -590 {}
N -600 -530 -600 -450 {}
N -600 -420 -540 -420 {}
N -600 -390 -600 -360 {}
N -600 -360 -600 -330 {}
N -600 -360 -510 -360 {}
N -600 -300 -540 -300 {}
N -600 -140 -600 -110 {}
N -600 -110 -600 -60 {}
N -600 -270 -600 -240 {}
N -600 -240 -600 -200 {}
N -600 -200 -600 -170 {}
N -560 -140 0 -140 {}
N -140 -300 -140 -330 {}
N -140 -330 -140 -380 {}
N -140 -380 0 -380 {}
N -140 -270 -140 -240 {}
N -140 -240 -600 -240 {}
N -920 -590 -920 -640 {}
N -920 -560 -920 -590 {}
N -920 -530 -920 -480 {}
N -1040 -450 -1040 -480 {}
N -1040 -480 -920 -480 {}
N -920 -480 -800 -480 {}
N -800 -480 -800 -450 {}
N -1040 -420 -980 -420 {}
N -800 -420 -860 -420 {}
N -1040 -390 -1040 -60 {}
N -800 -140 -800 -110 {}
N -800 -110 -800 -60 {}
N -800 -390 -800 -300 {}
N -800 -300 -800 -170 {}
N -800 -300 -640 -300 {}
N -600 -200 -720 -200 {}
N -720 -200 -720 -420 {}
N -720 -420 -760 -420 {}
N 600 -590 600 -640 {}
N 600 -560 600 -590 {}
N 600 -530 600 -450 {}
N 600 -420 540 -420 {}
N 600 -390 600 -360 {}
N 600 -360 600 -330 {}
N 600 -360 510 -360 {}
N 600 -300 540 -300 {}
N 600 -140 600 -110 {}
N 600 -110 600 -60 {}
N 600 -270 600 -240 {}
N 600 -240 600 -200 {}
N 600 -200 600 -170 {}
N 560 -140 0 -140 {}
N 140 -300 140 -330 {}
N 140 -330 140 -380 {}
N 140 -380 0 -380 {}
N 140 -270 140 -240 {}
N 140 -240 600 -240 {}
N 920 -590 920 -640 {}
N 920 -560 920 -590 {}
N 920 -530 920 -480 {}
N 1040 -450 1040 -480 {}
N 1040 -480 920 -480 {}
N 920 -480 800 -480 {}
N 800 -480 800 -450 {}
N 1040 -420 980 -420 {}
N 800 -420 860 -420 {}
N 1040 -390 1040 -60 {}
N 800 -140 800 -110 {}
N 800 -110 800 -60 {}
N 800 -390 800 -300 {}
N 800 -300 800 -170 {}
N 800 -300 640 -300 {}
N 600 -200 720 -200 {}
N 720 -200 720 -420 {}
N 720 -420 760 -420 {}
N 0 -590 0 -640 {}
N 0 -560 0 -590 {}
N 0 -530 0 -380 {}
N -1740 -450 -1740 -640 {}
N -1740 -420 -1800 -420 {}
N -1740 -390 -1740 -180 {}
N -1740 -120 -1740 -60 {}
N -1700 -420 -1700 -240 {}
N -1700 -240 -1580 -240 {}
N -1580 -590 -1580 -640 {}
N -1580 -560 -1580 -590 {}
N -1580 -140 -1580 -110 {}
N -1580 -110 -1580 -60 {}
N -1580 -530 -1580 -400 {}
N -1580 -400 -1580 -240 {}
N -1580 -240 -1580 -200 {}
N -1580 -200 -1580 -170 {}
N -1540 -140 -1540 -200 {}
N -1580 -200 -1540 -200 {}
N -1540 -200 -1460 -200 {}
N -1460 -200 -1300 -200 {}
N -1420 -590 -1420 -640 {}
N -1420 -560 -1420 -590 {}
N -1420 -140 -1420 -110 {}
N -1420 -110 -1420 -60 {}
N -1460 -140 -1460 -200 {}
N -1460 -560 -1460 -500 {}
N -1460 -500 -1420 -500 {}
N -1420 -530 -1420 -500 {}
N -1420 -500 -1420 -400 {}
N -1420 -400 -1420 -170 {}
N -1260 -590 -1260 -640 {}
N -1260 -560 -1260 -590 {}
N -1260 -140 -1260 -110 {}
N -1260 -110 -1260 -60 {}
N -1300 -140 -1300 -200 {}
N -1300 -560 -1300 -500 {}
N -1300 -500 -1260 -500 {}
N -1260 -530 -1260 -500 {}
N -1260 -500 -1260 -400 {}
N -1260 -400 -1260 -170 {}
N 2400 -560 2460 -560 {}
N 2400 -590 2400 -610 {}
N 2400 -530 2400 -510 {}
N 2680 -560 2740 -560 {}
N 2680 -590 2680 -610 {}
N 2680 -530 2680 -510 {}
N 2960 -560 3020 -560 {}
N 2960 -590 2960 -610 {}
N 2960 -530 2960 -510 {}
N 3240 -560 3300 -560 {}
N 3240 -590 3240 -610 {}
N 3240 -530 3240 -510 {}
N 2300 -610 2400 -610 {}
N 2400 -610 2680 -610 {}
N 2960 -610 3240 -610 {}
N 3240 -610 3320 -610 {}
N 2400 -510 2680 -510 {}
N 2680 -510 2800 -510 {}
N 2800 -510 2960 -510 {}
N 2960 -510 3240 -510 {}
N 2800 -510 2800 -490 {}
N 2800 -430 2800 -400 {}
N 2680 -350 2740 -350 {}
N 2680 -380 2680 -400 {}
N 2960 -350 3020 -350 {}
N 2960 -380 2960 -400 {}
N 2680 -400 2800 -400 {}
N 2800 -400 2960 -400 {}
N 2680 -320 2680 -300 {}
N 2960 -320 2960 -300 {}
N 2400 -40 2460 -40 {}
N 2400 -10 2400 10 {}
N 2400 -70 2400 -90 {}
N 2680 -40 2740 -40 {}
N 2680 -10 2680 10 {}
N 2680 -70 2680 -90 {}
N 2960 -40 3020 -40 {}
N 2960 -10 2960 10 {}
N 2960 -70 2960 -90 {}
N 3240 -40 3300 -40 {}
N 3240 -10 3240 10 {}
N 3240 -70 3240 -90 {}
N 2300 10 2400 10 {}
N 2400 10 2680 10 {}
N 2960 10 3240 10 {}
N 3240 10 3320 10 {}
N 2400 -90 2680 -90 {}
N 2680 -90 2800 -90 {}
N 2800 -90 2960 -90 {}
N 2960 -90 3240 -90 {}
N 2800 -90 2800 -110 {}
N 2800 -170 2800 -200 {}
N 2680 -250 2740 -250 {}
N 2680 -220 2680 -200 {}
N 2960 -250 3020 -250 {}
N 2960 -220 2960 -200 {}
N 2680 -200 2800 -200 {}
N 2800 -200 2960 -200 {}
N 2680 -280 2680 -300 {}
N 2960 -280 2960 -300 {}
N 2300 -300 2680 -300 {}
N 2960 -300 3040 -300 {}
N 2300 -610 2300 -400 {}
N 2300 -340 2300 -300 {}
N 2300 -260 2300 -300 {}
N 2300 -200 2300 10 {}
N 1460 -610 1500 -610 {}
N 1500 -610 1900 -610 {}
N 1900 -610 2300 -610 {}
N 1460 10 1500 10 {}
N 1500 10 1900 10 {}
N 1900 10 2300 10 {}
N 1500 -610 1500 -430 {}
N 1500 -370 1500 10 {}
N 1900 -610 1900 -230 {}
N 1900 -170 1900 10 {}
N -1820 -640 -1740 -640 {lab=vdd}
N -1740 -640 -1580 -640 {lab=vdd}
N -1580 -640 -1420 -640 {lab=vdd}
N -1420 -640 -1260 -640 {lab=vdd}
N -1260 -640 -920 -640 {lab=vdd}
N -920 -640 -600 -640 {lab=vdd}
N -600 -640 0 -640 {lab=vdd}
N 0 -640 600 -640 {lab=vdd}
N 600 -640 920 -640 {lab=vdd}
N 920 -640 1120 -640 {lab=vdd}
N -1820 -60 -1740 -60 {lab=vss}
N -1740 -60 -1580 -60 {lab=vss}
N -1580 -60 -1420 -60 {lab=vss}
N -1420 -60 -1260 -60 {lab=vss}
N -1260 -60 -1040 -60 {lab=vss}
N -1040 -60 -800 -60 {lab=vss}
N -800 -60 -600 -60 {lab=vss}
N -600 -60 600 -60 {lab=vss}
N 600 -60 800 -60 {lab=vss}
N 800 -60 1040 -60 {lab=vss}
N 1040 -60 1120 -60 {lab=vss}
T {top source, 0.57 of the tail: a steered pair must not starve the cascode} -580 -690 0 0 0.2 0.2 {}
T {PMOS cascode, wide for swing} -570 -470 0 0 0.2 0.2 {}
T {boosted NMOS cascode} -570 -350 0 0 0.2 0.2 {}
T {folding sink, gm/Id 10 at tt, long for flicker} -580 -40 0 0 0.2 0.2 {}
T {30 um2 each, short for gm} -180 -350 0 1 0.2 0.2 {}
T {booster tail, twice the current of M27} -920 -690 0 0 0.2 0.2 {}
T {booster of M6, reference} -1030 -380 0 0 0.2 0.2 {}
T {booster of M6, input} -810 -465 0 1 0.2 0.2 {}
T {booster load on vsn, 0.4 of its tail} -860 -40 0 0 0.2 0.2 {}
T {top source, 0.57 of the tail: a steered pair must not starve the cascode} 580 -690 0 1 0.2 0.2 {}
T {PMOS cascode, wide for swing} 570 -470 0 1 0.2 0.2 {}
T {boosted NMOS cascode} 570 -350 0 1 0.2 0.2 {}
T {folding sink, gm/Id 10 at tt, long for flicker} 580 -40 0 1 0.2 0.2 {}
T {30 um2 each, short for gm} 180 -350 0 0 0.2 0.2 {}
T {booster tail, twice the current of M27} 920 -690 0 1 0.2 0.2 {}
T {booster of M7, reference} 1030 -380 0 1 0.2 0.2 {}
T {booster of M7, input} 810 -465 0 0 0.2 0.2 {}
T {booster load on vsn, 0.4 of its tail} 860 -40 0 1 0.2 0.2 {}
T {tail, 18 times the current of M27} 20 -710 0 0 0.2 0.2 {}
T {follower, fold reference tracks the sink} -1750 -480 0 1 0.2 0.2 {}
T {follower load, fold nodes near the sink saturation voltage} -1740 -20 0 0 0.2 0.2 {}
T {7.7 uA from the bias cell; every current in the cell follows it} -1580 -690 0 0 0.2 0.2 {}
T {sink density, CMFB reference} -1570 -40 0 0 0.2 0.2 {}
T {top-source density} -1420 -710 0 0 0.2 0.2 {}
T {into M27} -1410 -40 0 0 0.2 0.2 {}
T {top sources about 40 mV into triode, for the PMOS cascodes' headroom at 1.14 V} -1260 -710 0 0 0.2 0.2 {}
T {into M29} -1250 -40 0 0 0.2 0.2 {}
T {transfer switch, minimum, common-mode charge only} 2360 -650 0 0 0.2 0.2 {}
T {transfer switch, minimum} 2640 -670 0 0 0.2 0.2 {}
T {refresh switch to vcm, minimum} 2920 -650 0 0 0.2 0.2 {}
T {refresh switch to vcm, minimum} 3200 -670 0 0 0.2 0.2 {}
T {CMFB refresh, 55 fF; it loads each output like 1.8 Mohm, so a larger one costs gain} 2880 -475 0 0 0.2 0.2 {}
T {transfer switch, minimum} 2620 -320 0 1 0.2 0.2 {}
T {refresh switch to vsn, minimum} 3040 -320 0 0 0.2 0.2 {}
T {transfer switch, minimum} 2360 40 0 0 0.2 0.2 {}
T {transfer switch, minimum} 2640 60 0 0 0.2 0.2 {}
T {refresh switch to vcm, minimum} 2920 40 0 0 0.2 0.2 {}
T {refresh switch to vcm, minimum} 3200 60 0 0 0.2 0.2 {}
T {CMFB refresh, 55 fF} 2880 -135 0 0 0.2 0.2 {}
T {transfer switch, minimum} 2620 -290 0 1 0.2 0.2 {}
T {refresh switch to vsn, minimum} 3040 -290 0 0 0.2 0.2 {}
T {CMFB sense, 150 fF} 2370 -385 0 0 0.2 0.2 {}
T {CMFB sense, 150 fF} 2370 -225 0 0 0.2 0.2 {}
T {output compensation, 60 fF, limits the folded noise band} 1520 -470 0 0 0.2 0.2 {}
T {as C5, turned round so both outputs see one bottom plate} 1920 -150 0 0 0.2 0.2 {}
T {BIAS} -1780 -790 0 0 0.4 0.4 {}
T {GAIN BOOSTER OF M6} -1080 -790 0 0 0.4 0.4 {}
T {FOLDED CASCODE} -580 -790 0 0 0.4 0.4 {}
T {INPUT PAIR} -90 -450 0 0 0.4 0.4 {}
T {GAIN BOOSTER OF M7} 680 -790 0 0 0.4 0.4 {}
T {OUTPUT COMPENSATION} 1460 -790 0 0 0.4 0.4 {}
T {CMFB} 2260 -790 0 0 0.4 0.4 {}
T {PORTS} -2240 -790 0 0 0.4 0.4 {}
