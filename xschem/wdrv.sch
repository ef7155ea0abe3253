v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=WDL}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=WDLB}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=DIN}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=WEN}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=DIN}
C {lab_pin.sym} 20 -330 2 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -300 2 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -270 2 0 {name=l4 lab=DINB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -180 0 0 {name=l5 lab=DIN}
C {lab_pin.sym} 20 -210 2 0 {name=l6 lab=DINB}
C {lab_pin.sym} 20 -180 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -150 2 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=M3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l9 lab=WEN}
C {lab_pin.sym} 320 -330 2 0 {name=l10 lab=WDLB}
C {lab_pin.sym} 320 -300 2 0 {name=l11 lab=VSS}
C {lab_pin.sym} 320 -270 2 0 {name=l12 lab=XB}
T {stack: pulls WDLB only inside the WEN window} 360 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -180 0 0 {name=M4 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -180 0 0 {name=l13 lab=DIN}
C {lab_pin.sym} 320 -210 2 0 {name=l14 lab=XB}
C {lab_pin.sym} 320 -180 2 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -150 2 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=M5 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l17 lab=WEN}
C {lab_pin.sym} 620 -330 2 0 {name=l18 lab=WDL}
C {lab_pin.sym} 620 -300 2 0 {name=l19 lab=VSS}
C {lab_pin.sym} 620 -270 2 0 {name=l20 lab=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -180 0 0 {name=M6 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -180 0 0 {name=l21 lab=DINB}
C {lab_pin.sym} 620 -210 2 0 {name=l22 lab=X}
C {lab_pin.sym} 620 -180 2 0 {name=l23 lab=VSS}
C {lab_pin.sym} 620 -150 2 0 {name=l24 lab=VSS}
