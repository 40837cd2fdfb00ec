v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1000 -700 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -1000 -680 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -1000 -660 0 0 {name=p3 lab=refp}
C {devices/ipin.sym} -1000 -640 0 0 {name=p4 lab=refn}
C {devices/ipin.sym} -1000 -620 0 0 {name=p5 lab=clk}
C {devices/opin.sym} -1000 -600 0 0 {name=p6 lab=out}
C {devices/iopin.sym} -1000 -580 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -1000 -560 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -40 0 0 {name=M1 l=2.8u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -40 0 1 {name=M2 l=2.8u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -40 0 1 {name=M3 l=2.8u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 -40 0 0 {name=M4 l=2.8u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -180 0 1 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -180 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 110 0 0 {name=M0 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -300 0 1 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -300 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -460 0 1 {name=M7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -460 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -460 0 1 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -460 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -460 0 1 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -460 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -620 -540 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -580 -460 0 1 {name=l2 lab=clk}
C {devices/lab_pin.sym} -380 -460 0 1 {name=l3 lab=clk}
C {devices/lab_pin.sym} 380 -460 0 0 {name=l4 lab=clk}
C {devices/lab_pin.sym} 580 -460 0 0 {name=l5 lab=clk}
C {devices/lab_pin.sym} -420 -380 0 0 {name=l6 lab=xa}
C {devices/lab_pin.sym} -620 -240 0 0 {name=l7 lab=da}
C {devices/lab_pin.sym} -100 -180 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} -560 -110 0 0 {name=l9 lab=na}
C {devices/lab_pin.sym} 420 -380 0 1 {name=l10 lab=xb}
C {devices/lab_pin.sym} 620 -240 0 1 {name=l11 lab=db}
C {devices/lab_pin.sym} 100 -180 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 560 -110 0 1 {name=l13 lab=nb}
C {devices/lab_pin.sym} -180 -40 0 0 {name=l14 lab=inp}
C {devices/lab_pin.sym} 180 -40 0 1 {name=l15 lab=inn}
C {devices/lab_pin.sym} -600 -40 0 0 {name=l16 lab=refn}
C {devices/lab_pin.sym} 600 -40 0 1 {name=l17 lab=refp}
C {devices/lab_pin.sym} -560 20 0 0 {name=l18 lab=tail}
C {devices/lab_pin.sym} -230 -300 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} -230 -180 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 230 -300 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 230 -180 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} -60 -40 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 60 -40 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} -480 -40 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 480 -40 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} -40 110 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} -560 190 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -460 0 0 {name=M13 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -340 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -200 0 0 {name=M17 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -80 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 -290 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 1100 -250 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1000 -400 0 0 {name=l32 lab=xa}
C {devices/lab_pin.sym} 1000 -140 0 0 {name=l33 lab=xb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -460 0 1 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -340 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -200 0 1 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -200 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -460 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -340 0 1 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -200 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -200 0 1 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -340 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 2060 -340 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 2180 -120 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 1720 -400 0 1 {name=l37 lab=pb}
C {devices/lab_pin.sym} 1960 -400 0 0 {name=l38 lab=pa}
C {devices/lab_pin.sym} 1500 -270 0 1 {name=l39 lab=outb}
C {devices/lab_pin.sym} 2180 -270 0 0 {name=l40 lab=out}
C {devices/lab_pin.sym} 1300 -400 0 0 {name=l41 lab=set}
C {devices/lab_pin.sym} 1300 -140 0 0 {name=l42 lab=reset}
N -620 -540 1960 -540 {lab=vdd}
N -620 -490 -620 -540 {lab=vdd}
N -620 -460 -620 -490 {lab=vdd}
N -420 -490 -420 -540 {lab=vdd}
N -420 -460 -420 -490 {lab=vdd}
N -140 -490 -140 -540 {lab=vdd}
N -140 -460 -140 -490 {lab=vdd}
N 140 -490 140 -540 {lab=vdd}
N 140 -460 140 -490 {lab=vdd}
N 420 -490 420 -540 {lab=vdd}
N 420 -460 420 -490 {lab=vdd}
N 620 -490 620 -540 {lab=vdd}
N 620 -460 620 -490 {lab=vdd}
N -420 -430 -420 -380 {lab=xa}
N -420 -380 -140 -380 {lab=xa}
N -140 -430 -140 -380 {lab=xa}
N -140 -380 -140 -330 {lab=xa}
N -100 -460 -100 -300 {lab=xb}
N -140 -380 100 -340 {lab=xa}
N -620 -430 -620 -240 {lab=da}
N -620 -240 -140 -240 {lab=da}
N -140 -270 -140 -240 {lab=da}
N -140 -240 -140 -210 {lab=da}
N -140 -150 -140 -110 {lab=na}
N -140 -110 -140 -70 {lab=na}
N -560 -70 -560 -110 {lab=na}
N -560 -110 -140 -110 {lab=na}
N -140 -10 -140 20 {lab=tail}
N -560 -10 -560 20 {lab=tail}
N 420 -430 420 -380 {lab=xb}
N 420 -380 140 -380 {lab=xb}
N 140 -430 140 -380 {lab=xb}
N 140 -380 140 -330 {lab=xb}
N 100 -460 100 -300 {lab=xa}
N 140 -380 -100 -340 {lab=xb}
N 620 -430 620 -240 {lab=db}
N 620 -240 140 -240 {lab=db}
N 140 -270 140 -240 {lab=db}
N 140 -240 140 -210 {lab=db}
N 140 -150 140 -110 {lab=nb}
N 140 -110 140 -70 {lab=nb}
N 560 -70 560 -110 {lab=nb}
N 560 -110 140 -110 {lab=nb}
N 140 -10 140 20 {lab=tail}
N 560 -10 560 20 {lab=tail}
N -560 20 560 20 {lab=tail}
N -140 -300 -230 -300 {lab=vss}
N -140 -180 -230 -180 {lab=vss}
N 140 -300 230 -300 {lab=vss}
N 140 -180 230 -180 {lab=vss}
N -140 -40 -60 -40 {lab=vss}
N 140 -40 60 -40 {lab=vss}
N -560 -40 -480 -40 {lab=vss}
N 560 -40 480 -40 {lab=vss}
N 0 80 0 20 {lab=tail}
N 0 140 0 190 {lab=vss}
N 0 110 0 140 {lab=vss}
N -560 190 560 190 {lab=vss}
N 1100 -490 1100 -540 {lab=vdd}
N 1100 -460 1100 -490 {lab=vdd}
N 1100 -340 1100 -310 {lab=vss}
N 1100 -310 1100 -290 {lab=vss}
N 1100 -200 1100 -230 {lab=vdd}
N 1100 -230 1100 -250 {lab=vdd}
N 1100 -80 1100 -50 {lab=vss}
N 1100 -50 1100 -30 {lab=vss}
N 1100 -430 1100 -400 {lab=set}
N 1100 -400 1100 -370 {lab=set}
N 1060 -460 1060 -340 {lab=xa}
N 1000 -400 1060 -400 {lab=xa}
N 1100 -170 1100 -140 {lab=reset}
N 1100 -140 1100 -110 {lab=reset}
N 1060 -200 1060 -80 {lab=xb}
N 1000 -140 1060 -140 {lab=xb}
N 1720 -490 1720 -540 {lab=vdd}
N 1960 -490 1960 -540 {lab=vdd}
N 1720 -460 1720 -490 {lab=vdd}
N 1960 -460 1960 -490 {lab=vdd}
N 1720 -340 1620 -340 {lab=vdd}
N 1960 -340 2060 -340 {lab=vdd}
N 1500 -200 1500 -170 {lab=vss}
N 1500 -170 1500 -120 {lab=vss}
N 1720 -200 1720 -170 {lab=vss}
N 1720 -170 1720 -120 {lab=vss}
N 1960 -200 1960 -170 {lab=vss}
N 1960 -170 1960 -120 {lab=vss}
N 2180 -200 2180 -170 {lab=vss}
N 2180 -170 2180 -120 {lab=vss}
N 1500 -120 2180 -120 {lab=vss}
N 1720 -430 1720 -400 {lab=pb}
N 1720 -400 1720 -370 {lab=pb}
N 1960 -430 1960 -400 {lab=pa}
N 1960 -400 1960 -370 {lab=pa}
N 1720 -310 1720 -270 {lab=outb}
N 1720 -270 1720 -230 {lab=outb}
N 1500 -230 1500 -270 {lab=outb}
N 1500 -270 1720 -270 {lab=outb}
N 1960 -310 1960 -270 {lab=out}
N 1960 -270 1960 -230 {lab=out}
N 2180 -230 2180 -270 {lab=out}
N 2180 -270 1960 -270 {lab=out}
N 1760 -340 1760 -200 {lab=out}
N 1920 -340 1920 -200 {lab=outb}
N 1960 -290 1760 -250 {lab=out}
N 1720 -290 1920 -250 {lab=outb}
N 1460 -460 1460 -200 {lab=set}
N 1460 -460 1680 -460 {lab=set}
N 1100 -400 1300 -400 {lab=set}
N 1300 -400 1460 -400 {lab=set}
N 2220 -460 2220 -200 {lab=reset}
N 2000 -460 2220 -460 {lab=reset}
N 1100 -140 1300 -140 {lab=reset}
N 1300 -140 1300 -20 {lab=reset}
N 1300 -20 2220 -20 {lab=reset}
N 2220 -20 2220 -200 {lab=reset}
T {RESET} -805 -650 0 0 0.3 0.3 {}
T {Reset while clk is low.
The kick of the input drains at reset reaches the taps half a period before the next decision.} -805 -615 0 0 0.2 0.2 {}
T {LATCH} -60 -650 0 0 0.3 0.3 {}
T {CASCODES} -760 -195 0 0 0.3 0.3 {}
T {INPUT PAIRS} -840 -55 0 0 0.3 0.3 {}
T {TAIL} -240 100 0 0 0.3 0.3 {}
T {carries the tail current in reset} -630 -420 0 1 0.2 0.2 {}
T {as M11} 630 -420 0 0 0.2 0.2 {}
T {short, restores xa in a few ns} -430 -420 0 1 0.2 0.2 {}
T {as M9} 430 -420 0 0 0.2 0.2 {}
T {1 um^2, divided by the input gain} -150 -420 0 1 0.2 0.2 {}
T {as M7} 150 -420 0 0 0.2 0.2 {}
T {1 um^2, divided by the input gain} -280 -325 0 1 0.2 0.2 {}
T {as M5} 280 -325 0 0 0.2 0.2 {}
T {keeps the input drains still while da falls} -280 -205 0 1 0.2 0.2 {}
T {as M25} 280 -205 0 0 0.2 0.2 {}
T {3.92 um^2, sized for offset at the outer thresholds} -150 35 0 1 0.2 0.2 {}
T {as M1} 150 35 0 0 0.2 0.2 {}
T {as M1} -570 35 0 1 0.2 0.2 {}
T {as M1} 570 35 0 0 0.2 0.2 {}
T {always on, a few uA, so the taps see no step at the edge} 90 95 0 0 0.2 0.2 {}
T {BUFFERS} 1000 -650 0 0 0.3 0.3 {}
T {The inverters load xa and xb alike whatever the last result was,
so the held state cannot bias the next decision.} 1000 -615 0 0 0.2 0.2 {}
T {weak, switches below mid-rail} 1200 -470 0 0 0.2 0.2 {}
T {strong pull-down for the low threshold} 1200 -350 0 0 0.2 0.2 {}
T {as M13} 1200 -210 0 0 0.2 0.2 {}
T {as M15} 1200 -90 0 0 0.2 0.2 {}
T {SR LATCH} 1460 -650 0 0 0.3 0.3 {}
T {series pair, twice the NMOS width} 2010 -510 0 0 0.2 0.2 {}
T {as M14} 1670 -510 0 1 0.2 0.2 {}
T {as M14} 2110 -350 0 0 0.2 0.2 {}
T {as M14} 1570 -350 0 1 0.2 0.2 {}
T {drives out and 5 fF of wire} 2100 -150 0 0 0.2 0.2 {}
T {as M18} 1440 -215 0 1 0.2 0.2 {}
T {as M18} 1970 -160 0 0 0.2 0.2 {}
T {as M18} 1710 -160 0 1 0.2 0.2 {}
