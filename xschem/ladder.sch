v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vrefp}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=vrefn}
C {devices/opin.sym} -400 -560 0 0 {name=p3 lab=t9}
C {devices/opin.sym} -400 -540 0 0 {name=p4 lab=t11}
C {devices/opin.sym} -400 -520 0 0 {name=p5 lab=t13}
C {devices/opin.sym} -400 -500 0 0 {name=p6 lab=t15}
C {devices/opin.sym} -400 -480 0 0 {name=p7 lab=t17}
C {devices/opin.sym} -400 -460 0 0 {name=p8 lab=t19}
C {devices/opin.sym} -400 -440 0 0 {name=p9 lab=t21}
C {devices/opin.sym} -400 -420 0 0 {name=p10 lab=t23}
C {devices/iopin.sym} -400 -400 0 0 {name=p11 lab=vss}
T {SEGMENTS} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=7.4u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=t1}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vrefn}
T {2 kohm, 8 uA from the 0.5 V reference} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 0 0 0 {name=R2 w=1u l=7.4u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l3 lab=t2}
C {devices/lab_pin.sym} 120 30 0 0 {name=l4 lab=t1}
T {as R1, one per segment for matching} 160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 0 0 0 {name=R3 w=1u l=7.4u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l5 lab=t3}
C {devices/lab_pin.sym} 240 30 0 0 {name=l6 lab=t2}
T {as R1} 280 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 0 0 0 {name=R4 w=1u l=7.4u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l7 lab=t4}
C {devices/lab_pin.sym} 360 30 0 0 {name=l8 lab=t3}
T {as R1} 400 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=R5 w=1u l=7.4u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l9 lab=t5}
C {devices/lab_pin.sym} 480 30 0 0 {name=l10 lab=t4}
T {as R1} 520 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R6 w=1u l=7.4u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l11 lab=t6}
C {devices/lab_pin.sym} 600 30 0 0 {name=l12 lab=t5}
T {as R1} 640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R7 w=1u l=7.4u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l13 lab=t7}
C {devices/lab_pin.sym} 720 30 0 0 {name=l14 lab=t6}
T {as R1} 760 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=R8 w=1u l=7.4u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l15 lab=t8}
C {devices/lab_pin.sym} 840 30 0 0 {name=l16 lab=t7}
T {as R1} 880 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=R9 w=1u l=7.4u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 0 130 0 0 {name=l17 lab=t9}
C {devices/lab_pin.sym} 0 190 0 0 {name=l18 lab=t8}
T {as R1} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 160 0 0 {name=R10 w=1u l=7.4u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 120 130 0 0 {name=l19 lab=t10}
C {devices/lab_pin.sym} 120 190 0 0 {name=l20 lab=t9}
T {as R1} 160 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 160 0 0 {name=R11 w=1u l=7.4u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 240 130 0 0 {name=l21 lab=t11}
C {devices/lab_pin.sym} 240 190 0 0 {name=l22 lab=t10}
T {as R1} 280 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 160 0 0 {name=R12 w=1u l=7.4u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 360 130 0 0 {name=l23 lab=t12}
C {devices/lab_pin.sym} 360 190 0 0 {name=l24 lab=t11}
T {as R1} 400 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 160 0 0 {name=R13 w=1u l=7.4u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 480 130 0 0 {name=l25 lab=t13}
C {devices/lab_pin.sym} 480 190 0 0 {name=l26 lab=t12}
T {as R1} 520 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 160 0 0 {name=R14 w=1u l=7.4u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 600 130 0 0 {name=l27 lab=t14}
C {devices/lab_pin.sym} 600 190 0 0 {name=l28 lab=t13}
T {as R1} 640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 160 0 0 {name=R15 w=1u l=7.4u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 720 130 0 0 {name=l29 lab=t15}
C {devices/lab_pin.sym} 720 190 0 0 {name=l30 lab=t14}
T {as R1} 760 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 160 0 0 {name=R16 w=1u l=7.4u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 840 130 0 0 {name=l31 lab=t16}
C {devices/lab_pin.sym} 840 190 0 0 {name=l32 lab=t15}
T {as R1} 880 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=R17 w=1u l=7.4u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 0 290 0 0 {name=l33 lab=t17}
C {devices/lab_pin.sym} 0 350 0 0 {name=l34 lab=t16}
T {as R1} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 320 0 0 {name=R18 w=1u l=7.4u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 120 290 0 0 {name=l35 lab=t18}
C {devices/lab_pin.sym} 120 350 0 0 {name=l36 lab=t17}
T {as R1} 160 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 320 0 0 {name=R19 w=1u l=7.4u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 240 290 0 0 {name=l37 lab=t19}
C {devices/lab_pin.sym} 240 350 0 0 {name=l38 lab=t18}
T {as R1} 280 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 320 0 0 {name=R20 w=1u l=7.4u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 360 290 0 0 {name=l39 lab=t20}
C {devices/lab_pin.sym} 360 350 0 0 {name=l40 lab=t19}
T {as R1} 400 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 320 0 0 {name=R21 w=1u l=7.4u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 480 290 0 0 {name=l41 lab=t21}
C {devices/lab_pin.sym} 480 350 0 0 {name=l42 lab=t20}
T {as R1} 520 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 320 0 0 {name=R22 w=1u l=7.4u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 600 290 0 0 {name=l43 lab=t22}
C {devices/lab_pin.sym} 600 350 0 0 {name=l44 lab=t21}
T {as R1} 640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 320 0 0 {name=R23 w=1u l=7.4u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 720 290 0 0 {name=l45 lab=t23}
C {devices/lab_pin.sym} 720 350 0 0 {name=l46 lab=t22}
T {as R1} 760 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 320 0 0 {name=R24 w=1u l=7.4u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 840 290 0 0 {name=l47 lab=t24}
C {devices/lab_pin.sym} 840 350 0 0 {name=l48 lab=t23}
T {as R1} 880 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=R25 w=1u l=7.4u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 0 450 0 0 {name=l49 lab=t25}
C {devices/lab_pin.sym} 0 510 0 0 {name=l50 lab=t24}
T {as R1} 40 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 480 0 0 {name=R26 w=1u l=7.4u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 120 450 0 0 {name=l51 lab=t26}
C {devices/lab_pin.sym} 120 510 0 0 {name=l52 lab=t25}
T {as R1} 160 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 480 0 0 {name=R27 w=1u l=7.4u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 240 450 0 0 {name=l53 lab=t27}
C {devices/lab_pin.sym} 240 510 0 0 {name=l54 lab=t26}
T {as R1} 280 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 480 0 0 {name=R28 w=1u l=7.4u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 360 450 0 0 {name=l55 lab=t28}
C {devices/lab_pin.sym} 360 510 0 0 {name=l56 lab=t27}
T {as R1} 400 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 480 0 0 {name=R29 w=1u l=7.4u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 480 450 0 0 {name=l57 lab=t29}
C {devices/lab_pin.sym} 480 510 0 0 {name=l58 lab=t28}
T {as R1} 520 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 480 0 0 {name=R30 w=1u l=7.4u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 600 450 0 0 {name=l59 lab=t30}
C {devices/lab_pin.sym} 600 510 0 0 {name=l60 lab=t29}
T {as R1} 640 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 480 0 0 {name=R31 w=1u l=7.4u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 720 450 0 0 {name=l61 lab=t31}
C {devices/lab_pin.sym} 720 510 0 0 {name=l62 lab=t30}
T {as R1} 760 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 480 0 0 {name=R32 w=1u l=7.4u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 840 450 0 0 {name=l63 lab=vrefp}
C {devices/lab_pin.sym} 840 510 0 0 {name=l64 lab=t31}
T {as R1} 880 460 0 0 0.2 0.2 {}
T {TAP DECOUPLING} 0 700 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l65 lab=t9}
C {devices/lab_pin.sym} 0 830 0 0 {name=l66 lab=vss}
T {0.1 pF, holds the kick at the decision near 1 mV} 40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 800 0 0 {name=C2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 770 0 0 {name=l67 lab=t11}
C {devices/lab_pin.sym} 120 830 0 0 {name=l68 lab=vss}
T {as C1} 160 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 240 800 0 0 {name=C3 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 770 0 0 {name=l69 lab=t13}
C {devices/lab_pin.sym} 240 830 0 0 {name=l70 lab=vss}
T {as C1} 280 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 800 0 0 {name=C4 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 770 0 0 {name=l71 lab=t15}
C {devices/lab_pin.sym} 360 830 0 0 {name=l72 lab=vss}
T {as C1} 400 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 800 0 0 {name=C5 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 770 0 0 {name=l73 lab=t17}
C {devices/lab_pin.sym} 480 830 0 0 {name=l74 lab=vss}
T {as C1} 520 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=C6 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 770 0 0 {name=l75 lab=t19}
C {devices/lab_pin.sym} 600 830 0 0 {name=l76 lab=vss}
T {as C1} 640 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 800 0 0 {name=C7 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 770 0 0 {name=l77 lab=t21}
C {devices/lab_pin.sym} 720 830 0 0 {name=l78 lab=vss}
T {as C1} 760 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 800 0 0 {name=C8 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 770 0 0 {name=l79 lab=t23}
C {devices/lab_pin.sym} 840 830 0 0 {name=l80 lab=vss}
T {as C1} 880 780 0 0 0.2 0.2 {}
T {A larger cap slows the ladder so much that the taps do not settle within the cycle.} 0 900 0 0 0.2 0.2 {}
