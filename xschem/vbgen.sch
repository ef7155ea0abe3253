v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=ECO}
C {opin.sym} -600 -360 0 0 {name=p2 lab=VB}
C {opin.sym} -600 -320 0 0 {name=p3 lab=VTAP}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=VDDB}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDDB}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 -100 0 0 {name=l3 lab=VDDB}
C {lab_pin.sym} 20 -70 0 0 {name=l4 lab=PB}
T {mirror diode, long L} 40 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l5 lab=VDDB}
C {lab_pin.sym} 180 -100 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 220 -100 0 0 {name=l7 lab=VDDB}
C {lab_pin.sym} 220 -70 0 0 {name=l8 lab=NB}
T {mirror 1:1} 240 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=2u w=24u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l9 lab=PB}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=NB}
C {lab_pin.sym} 20 100 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 130 0 0 {name=l12 lab=NS}
T {K = 4 (48 fingers), weak inversion} 40 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M1 l=2u w=6u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l13 lab=NB}
C {lab_pin.sym} 180 100 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 220 100 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 130 0 0 {name=l16 lab=VSS}
T {12 fingers, one device: matched by area, 1.9 uA} 240 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 250 0 0 {name=R1 w=0.5u l=9.5u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 220 0 0 {name=l17 lab=NS}
C {lab_pin.sym} 0 280 0 0 {name=l18 lab=VSS}
T {31k, sets 1.9 uA} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M5 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l19 lab=PB}
C {lab_pin.sym} 380 0 0 0 {name=l20 lab=SUB}
C {lab_pin.sym} 420 0 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 420 30 0 0 {name=l22 lab=NB}
T {injector, PB to NB, lifts NB in 5-15 ns} 440 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M6 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l23 lab=VDDB}
C {lab_pin.sym} 580 -100 0 0 {name=l24 lab=NB}
C {lab_pin.sym} 620 -100 0 0 {name=l25 lab=VDDB}
C {lab_pin.sym} 620 -70 0 0 {name=l26 lab=SUB}
T {weak pull-up, 55-340 nA, most at fast, cold and high supply} 640 -120 0 0 0.2 0.2 {}
T {gate at NB: weaker as the core comes up} 640 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M7 l=2u w=3u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l27 lab=SUB}
C {lab_pin.sym} 580 100 0 0 {name=l28 lab=NB}
C {lab_pin.sym} 620 100 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 620 130 0 0 {name=l30 lab=VSS}
T {1/2 of M1, six fingers: at ff, -40 C and 1.32 V a sixth could not outrun M6} 640 110 0 0 0.2 0.2 {}
T {M7 outruns M6 once the core carries 10-65 % of its working current, so SUB falls and M5 stops there. In the working state SUB sits under 35 mV, below NB.} 400 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=M8 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l31 lab=VTAP}
C {lab_pin.sym} 780 -100 0 0 {name=l32 lab=VB}
C {lab_pin.sym} 820 -100 0 0 {name=l33 lab=VDDB}
C {lab_pin.sym} 820 -70 0 0 {name=l34 lab=LEVEL}
T {half of M11, same fingers} 840 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M9 l=16u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l35 lab=LEVEL}
C {lab_pin.sym} 780 100 0 0 {name=l36 lab=NB}
C {lab_pin.sym} 820 100 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 820 130 0 0 {name=l38 lab=VSS}
T {10-41 nA, a fifth of M8 at VB's level} 840 110 0 0 0.2 0.2 {}
T {LEVEL falls only while VB sits 45-95 mV or more above its level, so M17 never acts on ECO steps. M10 alone would need up to 6 us to bring VB down after power-up.} 800 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=M11 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l39 lab=VTAP}
C {lab_pin.sym} 980 -100 0 0 {name=l40 lab=VB}
C {lab_pin.sym} 1020 -100 0 0 {name=l41 lab=VDDB}
C {lab_pin.sym} 1020 -70 0 0 {name=l42 lab=VB}
T {replica of transfer device} 1040 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M10 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l43 lab=VB}
C {lab_pin.sym} 980 100 0 0 {name=l44 lab=NB}
C {lab_pin.sym} 1020 100 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1020 130 0 0 {name=l46 lab=VSS}
T {1/12 of M1, Irep 0.19 uA} 1040 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 -200 0 0 {name=R2 w=0.5u l=6.76u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -230 0 0 {name=l47 lab=VDDB}
C {lab_pin.sym} 1200 -170 0 0 {name=l48 lab=TA}
T {shorted in ECO} 1240 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 -50 0 0 {name=R3 w=0.5u l=5.41u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -80 0 0 {name=l49 lab=TA}
C {lab_pin.sym} 1200 -20 0 0 {name=l50 lab=VTAP}
T {ECO swing 0.11 V} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 100 0 0 {name=R4 w=0.5u l=57u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 70 0 0 {name=l51 lab=VTAP}
C {lab_pin.sym} 1200 130 0 0 {name=l52 lab=VSS}
T {divider 5.3 uA at 1.2 V} 1240 90 0 0 0.2 0.2 {}
T {taps count the replica current and the M12 on-resistance, not the 10-41 nA of M9 (under 1 mV)} 1200 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=M12 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l53 lab=VDDB}
C {lab_pin.sym} 1380 -200 0 0 {name=l54 lab=ECOB}
C {lab_pin.sym} 1420 -200 0 0 {name=l55 lab=VDDB}
C {lab_pin.sym} 1420 -170 0 0 {name=l56 lab=TA}
T {ECO switch, 0.2k on} 1440 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 0 {name=l57 lab=VDDB}
C {lab_pin.sym} 1580 -100 0 0 {name=l58 lab=ECO}
C {lab_pin.sym} 1620 -100 0 0 {name=l59 lab=VDDB}
C {lab_pin.sym} 1620 -70 0 0 {name=l60 lab=ECOB}
T {ECO complement} 1640 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l61 lab=ECOB}
C {lab_pin.sym} 1580 100 0 0 {name=l62 lab=ECO}
C {lab_pin.sym} 1620 100 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1620 130 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l65 lab=VTAP}
C {lab_pin.sym} 1800 30 0 0 {name=l66 lab=VSS}
T {1 pF, tap decoupling} 1840 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=C2 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l67 lab=VB}
C {lab_pin.sym} 2000 30 0 0 {name=l68 lab=VTAP}
T {1 pF, VB follows VTAP} 2040 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -100 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -130 0 0 {name=l69 lab=VTAP}
C {lab_pin.sym} 2180 -100 0 0 {name=l70 lab=LEVEL}
C {lab_pin.sym} 2220 -100 0 0 {name=l71 lab=VDDB}
C {lab_pin.sym} 2220 -70 0 0 {name=l72 lab=PULL}
T {inverter on VTAP, off with LEVEL high} 2240 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 100 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 70 0 0 {name=l73 lab=PULL}
C {lab_pin.sym} 2180 100 0 0 {name=l74 lab=LEVEL}
C {lab_pin.sym} 2220 100 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 2220 130 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=M17 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 0 {name=l77 lab=VB}
C {lab_pin.sym} 2380 100 0 0 {name=l78 lab=PULL}
C {lab_pin.sym} 2420 100 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 2420 130 0 0 {name=l80 lab=VSS}
T {VB pull-down, long: 3 nA off at ff_hot} 2440 110 0 0 0.2 0.2 {}
