v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -700 0 0 {name=p1 lab=BL0}
C {iopin.sym} -500 -670 0 0 {name=p2 lab=BLB0}
C {iopin.sym} -500 -640 0 0 {name=p3 lab=BL1}
C {iopin.sym} -500 -610 0 0 {name=p4 lab=BLB1}
C {iopin.sym} -500 -580 0 0 {name=p5 lab=BL2}
C {iopin.sym} -500 -550 0 0 {name=p6 lab=BLB2}
C {iopin.sym} -500 -520 0 0 {name=p7 lab=BL3}
C {iopin.sym} -500 -490 0 0 {name=p8 lab=BLB3}
C {ipin.sym} -500 -460 0 0 {name=p9 lab=RSELB0}
C {ipin.sym} -500 -430 0 0 {name=p10 lab=RSELB1}
C {ipin.sym} -500 -400 0 0 {name=p11 lab=RSELB2}
C {ipin.sym} -500 -370 0 0 {name=p12 lab=RSELB3}
C {ipin.sym} -500 -340 0 0 {name=p13 lab=WSEL0}
C {ipin.sym} -500 -310 0 0 {name=p14 lab=WSEL1}
C {ipin.sym} -500 -280 0 0 {name=p15 lab=WSEL2}
C {ipin.sym} -500 -250 0 0 {name=p16 lab=WSEL3}
C {iopin.sym} -500 -220 0 0 {name=p17 lab=RDL}
C {iopin.sym} -500 -190 0 0 {name=p18 lab=RDLB}
C {iopin.sym} -500 -160 0 0 {name=p19 lab=WDL}
C {iopin.sym} -500 -130 0 0 {name=p20 lab=WDLB}
C {iopin.sym} -500 -100 0 0 {name=p21 lab=VDD}
C {iopin.sym} -500 -70 0 0 {name=p22 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=M1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -600 0 0 {name=l1 lab=RSELB0}
C {lab_pin.sym} 20 -630 2 0 {name=l2 lab=BL0}
C {lab_pin.sym} 20 -600 2 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -570 2 0 {name=l4 lab=RDL}
T {read mux: adds little to the transfer path} 60 -615 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=M2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -600 0 0 {name=l5 lab=RSELB0}
C {lab_pin.sym} 320 -630 2 0 {name=l6 lab=BLB0}
C {lab_pin.sym} 320 -600 2 0 {name=l7 lab=VDD}
C {lab_pin.sym} 320 -570 2 0 {name=l8 lab=RDLB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -480 0 0 {name=M3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -480 0 0 {name=l9 lab=RSELB1}
C {lab_pin.sym} 20 -510 2 0 {name=l10 lab=BL1}
C {lab_pin.sym} 20 -480 2 0 {name=l11 lab=VDD}
C {lab_pin.sym} 20 -450 2 0 {name=l12 lab=RDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -480 0 0 {name=M4 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -480 0 0 {name=l13 lab=RSELB1}
C {lab_pin.sym} 320 -510 2 0 {name=l14 lab=BLB1}
C {lab_pin.sym} 320 -480 2 0 {name=l15 lab=VDD}
C {lab_pin.sym} 320 -450 2 0 {name=l16 lab=RDLB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -360 0 0 {name=M5 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -360 0 0 {name=l17 lab=RSELB2}
C {lab_pin.sym} 20 -390 2 0 {name=l18 lab=BL2}
C {lab_pin.sym} 20 -360 2 0 {name=l19 lab=VDD}
C {lab_pin.sym} 20 -330 2 0 {name=l20 lab=RDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -360 0 0 {name=M6 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -360 0 0 {name=l21 lab=RSELB2}
C {lab_pin.sym} 320 -390 2 0 {name=l22 lab=BLB2}
C {lab_pin.sym} 320 -360 2 0 {name=l23 lab=VDD}
C {lab_pin.sym} 320 -330 2 0 {name=l24 lab=RDLB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=M7 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -240 0 0 {name=l25 lab=RSELB3}
C {lab_pin.sym} 20 -270 2 0 {name=l26 lab=BL3}
C {lab_pin.sym} 20 -240 2 0 {name=l27 lab=VDD}
C {lab_pin.sym} 20 -210 2 0 {name=l28 lab=RDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -240 0 0 {name=M8 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -240 0 0 {name=l29 lab=RSELB3}
C {lab_pin.sym} 320 -270 2 0 {name=l30 lab=BLB3}
C {lab_pin.sym} 320 -240 2 0 {name=l31 lab=VDD}
C {lab_pin.sym} 320 -210 2 0 {name=l32 lab=RDLB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l33 lab=WSEL0}
C {lab_pin.sym} 20 -90 2 0 {name=l34 lab=BL0}
C {lab_pin.sym} 20 -60 2 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 -30 2 0 {name=l36 lab=WDL}
T {write mux: in series with the driver stack, flips the cell at sf cold} 60 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -60 0 0 {name=M10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -60 0 0 {name=l37 lab=WSEL0}
C {lab_pin.sym} 320 -90 2 0 {name=l38 lab=BLB0}
C {lab_pin.sym} 320 -60 2 0 {name=l39 lab=VSS}
C {lab_pin.sym} 320 -30 2 0 {name=l40 lab=WDLB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l41 lab=WSEL1}
C {lab_pin.sym} 20 30 2 0 {name=l42 lab=BL1}
C {lab_pin.sym} 20 60 2 0 {name=l43 lab=VSS}
C {lab_pin.sym} 20 90 2 0 {name=l44 lab=WDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=M12 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 60 0 0 {name=l45 lab=WSEL1}
C {lab_pin.sym} 320 30 2 0 {name=l46 lab=BLB1}
C {lab_pin.sym} 320 60 2 0 {name=l47 lab=VSS}
C {lab_pin.sym} 320 90 2 0 {name=l48 lab=WDLB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=M13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 180 0 0 {name=l49 lab=WSEL2}
C {lab_pin.sym} 20 150 2 0 {name=l50 lab=BL2}
C {lab_pin.sym} 20 180 2 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 210 2 0 {name=l52 lab=WDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 180 0 0 {name=M14 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 180 0 0 {name=l53 lab=WSEL2}
C {lab_pin.sym} 320 150 2 0 {name=l54 lab=BLB2}
C {lab_pin.sym} 320 180 2 0 {name=l55 lab=VSS}
C {lab_pin.sym} 320 210 2 0 {name=l56 lab=WDLB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M15 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l57 lab=WSEL3}
C {lab_pin.sym} 20 270 2 0 {name=l58 lab=BL3}
C {lab_pin.sym} 20 300 2 0 {name=l59 lab=VSS}
C {lab_pin.sym} 20 330 2 0 {name=l60 lab=WDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M16 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l61 lab=WSEL3}
C {lab_pin.sym} 320 270 2 0 {name=l62 lab=BLB3}
C {lab_pin.sym} 320 300 2 0 {name=l63 lab=VSS}
C {lab_pin.sym} 320 330 2 0 {name=l64 lab=WDLB}
C {sg13g2_pr/cap_cpara.sym} 700 -600 0 0 {name=C1 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 700 -630 0 0 {name=l65 lab=RDL}
C {lab_pin.sym} 700 -570 0 0 {name=l66 lab=VSS}
T {read lines across four columns: 25 um of Metal2 at 0.3 fF/um, estimate} 740 -615 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 -600 0 0 {name=C2 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 900 -630 0 0 {name=l67 lab=RDLB}
C {lab_pin.sym} 900 -570 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 -60 0 0 {name=C3 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 700 -90 0 0 {name=l69 lab=WDL}
C {lab_pin.sym} 700 -30 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 -60 0 0 {name=C4 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 900 -90 0 0 {name=l71 lab=WDLB}
C {lab_pin.sym} 900 -30 0 0 {name=l72 lab=VSS}
