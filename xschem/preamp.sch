v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=RDL}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=RDLB}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=VB}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=SN}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=SNB}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=RST}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=XFER}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=VB}
C {lab_pin.sym} 20 -230 2 0 {name=l2 lab=RDL}
C {lab_pin.sym} 20 -200 2 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -170 2 0 {name=l4 lab=DL}
T {transfer, wide for a short transfer; the vbgen replica is this device} 60 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l5 lab=VB}
C {lab_pin.sym} 420 -230 2 0 {name=l6 lab=RDLB}
C {lab_pin.sym} 420 -200 2 0 {name=l7 lab=VDD}
C {lab_pin.sym} 420 -170 2 0 {name=l8 lab=DR}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l9 lab=XFER}
C {lab_pin.sym} 20 -90 2 0 {name=l10 lab=DL}
C {lab_pin.sym} 20 -60 2 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -30 2 0 {name=l12 lab=SN}
T {transfer switch, small: its drain is dumped on SN} 60 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 0 {name=M4 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -60 0 0 {name=l13 lab=XFER}
C {lab_pin.sym} 420 -90 2 0 {name=l14 lab=DR}
C {lab_pin.sym} 420 -60 2 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 -30 2 0 {name=l16 lab=SNB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 80 0 0 {name=l17 lab=RST}
C {lab_pin.sym} 20 50 2 0 {name=l18 lab=SN}
C {lab_pin.sym} 20 80 2 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 110 2 0 {name=l20 lab=VSS}
T {reset, clears 60 fF to 1 mV within a 2 ns CLK low at ss_hot} 60 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 80 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 80 0 0 {name=l21 lab=RST}
C {lab_pin.sym} 420 50 2 0 {name=l22 lab=SNB}
C {lab_pin.sym} 420 80 2 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 110 2 0 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=C1 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 190 0 0 {name=l25 lab=SN}
C {lab_pin.sym} 0 250 0 0 {name=l26 lab=VSS}
T {Cs 30 fF: SN common mode under 0.45 V, gain about 2} 40 205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 220 0 0 {name=C2 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 400 190 0 0 {name=l27 lab=SNB}
C {lab_pin.sym} 400 250 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 220 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 700 190 0 0 {name=l29 lab=SN}
C {lab_pin.sym} 700 250 0 0 {name=l30 lab=VSS}
T {sense node wiring to the latch, estimate} 740 205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 220 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 190 0 0 {name=l31 lab=SNB}
C {lab_pin.sym} 900 250 0 0 {name=l32 lab=VSS}
