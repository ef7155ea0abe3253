v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=SN}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=SNB}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=SAE}
C {opin.sym} -400 -310 0 0 {name=p4 lab=Q}
C {opin.sym} -400 -280 0 0 {name=p5 lab=QB}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=SAE}
C {lab_pin.sym} 20 -430 2 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -400 2 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -370 2 0 {name=l4 lab=SAEB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -280 0 0 {name=l5 lab=SAE}
C {lab_pin.sym} 20 -310 2 0 {name=l6 lab=SAEB}
C {lab_pin.sym} 20 -280 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -250 2 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -400 0 0 {name=l9 lab=SAEB}
C {lab_pin.sym} 320 -430 2 0 {name=l10 lab=VDD}
C {lab_pin.sym} 320 -400 2 0 {name=l11 lab=VDD}
C {lab_pin.sym} 320 -370 2 0 {name=l12 lab=TOP}
T {header: the latch is off until SAE} 360 -415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -260 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -260 0 0 {name=l13 lab=LNB}
C {lab_pin.sym} 320 -290 2 0 {name=l14 lab=TOP}
C {lab_pin.sym} 320 -260 2 0 {name=l15 lab=VDD}
C {lab_pin.sym} 320 -230 2 0 {name=l16 lab=LN}
T {pmos pair regenerates from the low common mode of LN and LNB} 360 -275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -260 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -260 0 0 {name=l17 lab=LN}
C {lab_pin.sym} 720 -290 2 0 {name=l18 lab=TOP}
C {lab_pin.sym} 720 -260 2 0 {name=l19 lab=VDD}
C {lab_pin.sym} 720 -230 2 0 {name=l20 lab=LNB}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -120 0 0 {name=M6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -120 0 0 {name=l21 lab=LNB}
C {lab_pin.sym} 320 -150 2 0 {name=l22 lab=LN}
C {lab_pin.sym} 320 -120 2 0 {name=l23 lab=VSS}
C {lab_pin.sym} 320 -90 2 0 {name=l24 lab=TAIL}
T {common-mode nmos pair on one tail} 360 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -120 0 0 {name=M7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -120 0 0 {name=l25 lab=LN}
C {lab_pin.sym} 720 -150 2 0 {name=l26 lab=LNB}
C {lab_pin.sym} 720 -120 2 0 {name=l27 lab=VSS}
C {lab_pin.sym} 720 -90 2 0 {name=l28 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 20 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 20 0 0 {name=l29 lab=SAE}
C {lab_pin.sym} 520 -10 2 0 {name=l30 lab=TAIL}
C {lab_pin.sym} 520 20 2 0 {name=l31 lab=VSS}
C {lab_pin.sym} 520 50 2 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 160 0 0 {name=l33 lab=LN}
C {lab_pin.sym} 20 130 2 0 {name=l34 lab=VDD}
C {lab_pin.sym} 20 160 2 0 {name=l35 lab=VDD}
C {lab_pin.sym} 20 190 2 0 {name=l36 lab=NQ}
T {output nand, gated by SAE} 60 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 160 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 160 0 0 {name=l37 lab=SAE}
C {lab_pin.sym} 220 130 2 0 {name=l38 lab=VDD}
C {lab_pin.sym} 220 160 2 0 {name=l39 lab=VDD}
C {lab_pin.sym} 220 190 2 0 {name=l40 lab=NQ}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=M11 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 280 0 0 {name=l41 lab=LN}
C {lab_pin.sym} 20 250 2 0 {name=l42 lab=NQ}
C {lab_pin.sym} 20 280 2 0 {name=l43 lab=VSS}
C {lab_pin.sym} 20 310 2 0 {name=l44 lab=XQ}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M12 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l45 lab=SAE}
C {lab_pin.sym} 20 370 2 0 {name=l46 lab=XQ}
C {lab_pin.sym} 20 400 2 0 {name=l47 lab=VSS}
C {lab_pin.sym} 20 430 2 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 160 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 160 0 0 {name=l49 lab=NQ}
C {lab_pin.sym} 420 130 2 0 {name=l50 lab=VDD}
C {lab_pin.sym} 420 160 2 0 {name=l51 lab=VDD}
C {lab_pin.sym} 420 190 2 0 {name=l52 lab=Q}
T {output inverter, the unit of the FO4 load} 460 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 280 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 280 0 0 {name=l53 lab=NQ}
C {lab_pin.sym} 420 250 2 0 {name=l54 lab=Q}
C {lab_pin.sym} 420 280 2 0 {name=l55 lab=VSS}
C {lab_pin.sym} 420 310 2 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 160 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 160 0 0 {name=l57 lab=LNB}
C {lab_pin.sym} 720 130 2 0 {name=l58 lab=VDD}
C {lab_pin.sym} 720 160 2 0 {name=l59 lab=VDD}
C {lab_pin.sym} 720 190 2 0 {name=l60 lab=NQB}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 160 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 160 0 0 {name=l61 lab=SAE}
C {lab_pin.sym} 920 130 2 0 {name=l62 lab=VDD}
C {lab_pin.sym} 920 160 2 0 {name=l63 lab=VDD}
C {lab_pin.sym} 920 190 2 0 {name=l64 lab=NQB}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 280 0 0 {name=M17 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 280 0 0 {name=l65 lab=LNB}
C {lab_pin.sym} 720 250 2 0 {name=l66 lab=NQB}
C {lab_pin.sym} 720 280 2 0 {name=l67 lab=VSS}
C {lab_pin.sym} 720 310 2 0 {name=l68 lab=XQB}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=M18 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 400 0 0 {name=l69 lab=SAE}
C {lab_pin.sym} 720 370 2 0 {name=l70 lab=XQB}
C {lab_pin.sym} 720 400 2 0 {name=l71 lab=VSS}
C {lab_pin.sym} 720 430 2 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 160 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 160 0 0 {name=l73 lab=NQB}
C {lab_pin.sym} 1120 130 2 0 {name=l74 lab=VDD}
C {lab_pin.sym} 1120 160 2 0 {name=l75 lab=VDD}
C {lab_pin.sym} 1120 190 2 0 {name=l76 lab=QB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 280 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 280 0 0 {name=l77 lab=NQB}
C {lab_pin.sym} 1120 250 2 0 {name=l78 lab=QB}
C {lab_pin.sym} 1120 280 2 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1120 310 2 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -120 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -120 0 0 {name=l81 lab=SAEB}
C {lab_pin.sym} 920 -150 2 0 {name=l82 lab=SN}
C {lab_pin.sym} 920 -120 2 0 {name=l83 lab=VSS}
C {lab_pin.sym} 920 -90 2 0 {name=l84 lab=LN}
T {isolation: SAEB opens it as SAE rises, so the latch regenerates without Cs; 1 um keeps LN on SN during the transfer} 960 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -120 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -120 0 0 {name=l85 lab=SAEB}
C {lab_pin.sym} 1120 -150 2 0 {name=l86 lab=SNB}
C {lab_pin.sym} 1120 -120 2 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1120 -90 2 0 {name=l88 lab=LNB}
