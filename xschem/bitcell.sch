v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=WL}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=M1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 0 0 0 {name=l1 lab=WL}
C {lab_pin.sym} -280 -30 0 0 {name=l2 lab=BL}
C {lab_pin.sym} -280 0 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} -280 30 0 0 {name=l4 lab=Q}
T {pass gate} -260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -80 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -80 0 0 {name=l5 lab=QB}
C {lab_pin.sym} -80 -110 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} -80 -80 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} -80 -50 0 0 {name=l8 lab=Q}
T {pull-up, ratio 0.5} -60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 80 0 0 {name=M5 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 80 0 0 {name=l9 lab=QB}
C {lab_pin.sym} -80 50 0 0 {name=l10 lab=Q}
C {lab_pin.sym} -80 80 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} -80 110 0 0 {name=l12 lab=VSS}
T {pull-down, cell ratio 1.5} -60 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -80 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -80 0 0 {name=l13 lab=Q}
C {lab_pin.sym} 220 -110 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 220 -80 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 220 -50 0 0 {name=l16 lab=QB}
T {pull-up, ratio 0.5} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 80 0 0 {name=M6 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 80 0 0 {name=l17 lab=Q}
C {lab_pin.sym} 220 50 0 0 {name=l18 lab=QB}
C {lab_pin.sym} 220 80 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 220 110 0 0 {name=l20 lab=VSS}
T {pull-down, cell ratio 1.5} 240 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l21 lab=WL}
C {lab_pin.sym} 420 -30 0 0 {name=l22 lab=BLB}
C {lab_pin.sym} 420 0 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 30 0 0 {name=l24 lab=QB}
T {pass gate} 440 40 0 0 0.2 0.2 {}
