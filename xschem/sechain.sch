v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -900 0 0 {name=p1 lab=CLK}
C {ipin.sym} -600 -870 0 0 {name=p2 lab=ECO}
C {ipin.sym} -600 -840 0 0 {name=p3 lab=WE}
C {opin.sym} -600 -810 0 0 {name=p4 lab=PCHB}
C {opin.sym} -600 -780 0 0 {name=p5 lab=RST}
C {opin.sym} -600 -750 0 0 {name=p6 lab=XFER}
C {opin.sym} -600 -720 0 0 {name=p7 lab=SAE}
C {opin.sym} -600 -690 0 0 {name=p8 lab=WLEN}
C {opin.sym} -600 -660 0 0 {name=p9 lab=WEN}
C {iopin.sym} -600 -630 0 0 {name=p10 lab=VDD}
C {iopin.sym} -600 -600 0 0 {name=p11 lab=VSS}
T {clock buffer} -300 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -900 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -900 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} -280 -930 2 0 {name=l2 lab=VDD}
C {lab_pin.sym} -280 -900 2 0 {name=l3 lab=VDD}
C {lab_pin.sym} -280 -870 2 0 {name=l4 lab=CKB}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -900 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -900 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} -80 -930 2 0 {name=l6 lab=CKB}
C {lab_pin.sym} -80 -900 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} -80 -870 2 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -900 0 0 {name=M3 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -900 0 0 {name=l9 lab=CKB}
C {lab_pin.sym} 120 -930 2 0 {name=l10 lab=VDD}
C {lab_pin.sym} 120 -900 2 0 {name=l11 lab=VDD}
C {lab_pin.sym} 120 -870 2 0 {name=l12 lab=CK}
T {CK: about 20 gate inputs} 140 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -900 0 0 {name=M4 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -900 0 0 {name=l13 lab=CKB}
C {lab_pin.sym} 320 -930 2 0 {name=l14 lab=CK}
C {lab_pin.sym} 320 -900 2 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -870 2 0 {name=l16 lab=VSS}
T {static inputs} -300 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -600 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -600 0 0 {name=l17 lab=WE}
C {lab_pin.sym} -280 -630 2 0 {name=l18 lab=VDD}
C {lab_pin.sym} -280 -600 2 0 {name=l19 lab=VDD}
C {lab_pin.sym} -280 -570 2 0 {name=l20 lab=WEB}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -600 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -600 0 0 {name=l21 lab=WE}
C {lab_pin.sym} -80 -630 2 0 {name=l22 lab=WEB}
C {lab_pin.sym} -80 -600 2 0 {name=l23 lab=VSS}
C {lab_pin.sym} -80 -570 2 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -600 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -600 0 0 {name=l25 lab=ECO}
C {lab_pin.sym} 120 -630 2 0 {name=l26 lab=VDD}
C {lab_pin.sym} 120 -600 2 0 {name=l27 lab=VDD}
C {lab_pin.sym} 120 -570 2 0 {name=l28 lab=ECOB}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -600 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -600 0 0 {name=l29 lab=ECO}
C {lab_pin.sym} 320 -630 2 0 {name=l30 lab=ECOB}
C {lab_pin.sym} 320 -600 2 0 {name=l31 lab=VSS}
C {lab_pin.sym} 320 -570 2 0 {name=l32 lab=VSS}
T {window tap: three stages, the last with a long pull-down} -300 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -300 0 0 {name=l33 lab=CK}
C {lab_pin.sym} -280 -330 2 0 {name=l34 lab=VDD}
C {lab_pin.sym} -280 -300 2 0 {name=l35 lab=VDD}
C {lab_pin.sym} -280 -270 2 0 {name=l36 lab=S1B}
T {each stage is nand(CK, previous) and an inverter, so CK low clears every stage at once} -260 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -300 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -300 0 0 {name=l37 lab=CK}
C {lab_pin.sym} -80 -330 2 0 {name=l38 lab=S1B}
C {lab_pin.sym} -80 -300 2 0 {name=l39 lab=VSS}
C {lab_pin.sym} -80 -270 2 0 {name=l40 lab=N1M}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -300 0 0 {name=l41 lab=CK}
C {lab_pin.sym} 120 -330 2 0 {name=l42 lab=N1M}
C {lab_pin.sym} 120 -300 2 0 {name=l43 lab=VSS}
C {lab_pin.sym} 120 -270 2 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M12 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l45 lab=S1B}
C {lab_pin.sym} 320 -330 2 0 {name=l46 lab=VDD}
C {lab_pin.sym} 320 -300 2 0 {name=l47 lab=VDD}
C {lab_pin.sym} 320 -270 2 0 {name=l48 lab=S1}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -300 0 0 {name=l49 lab=S1B}
C {lab_pin.sym} 520 -330 2 0 {name=l50 lab=S1}
C {lab_pin.sym} 520 -300 2 0 {name=l51 lab=VSS}
C {lab_pin.sym} 520 -270 2 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -300 0 0 {name=l53 lab=CK}
C {lab_pin.sym} 720 -330 2 0 {name=l54 lab=VDD}
C {lab_pin.sym} 720 -300 2 0 {name=l55 lab=VDD}
C {lab_pin.sym} 720 -270 2 0 {name=l56 lab=S2B}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -300 0 0 {name=l57 lab=S1}
C {lab_pin.sym} 920 -330 2 0 {name=l58 lab=VDD}
C {lab_pin.sym} 920 -300 2 0 {name=l59 lab=VDD}
C {lab_pin.sym} 920 -270 2 0 {name=l60 lab=S2B}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -300 0 0 {name=l61 lab=S1}
C {lab_pin.sym} 1120 -330 2 0 {name=l62 lab=S2B}
C {lab_pin.sym} 1120 -300 2 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1120 -270 2 0 {name=l64 lab=N2M}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -300 0 0 {name=M17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -300 0 0 {name=l65 lab=CK}
C {lab_pin.sym} 1320 -330 2 0 {name=l66 lab=N2M}
C {lab_pin.sym} 1320 -300 2 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1320 -270 2 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=M18 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -300 0 0 {name=l69 lab=S2B}
C {lab_pin.sym} 1520 -330 2 0 {name=l70 lab=VDD}
C {lab_pin.sym} 1520 -300 2 0 {name=l71 lab=VDD}
C {lab_pin.sym} 1520 -270 2 0 {name=l72 lab=S2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -300 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -300 0 0 {name=l73 lab=S2B}
C {lab_pin.sym} 1720 -330 2 0 {name=l74 lab=S2}
C {lab_pin.sym} 1720 -300 2 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1720 -270 2 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -300 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -300 0 0 {name=l77 lab=CK}
C {lab_pin.sym} 1920 -330 2 0 {name=l78 lab=VDD}
C {lab_pin.sym} 1920 -300 2 0 {name=l79 lab=VDD}
C {lab_pin.sym} 1920 -270 2 0 {name=l80 lab=S3B}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=M21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -300 0 0 {name=l81 lab=S2}
C {lab_pin.sym} 2120 -330 2 0 {name=l82 lab=VDD}
C {lab_pin.sym} 2120 -300 2 0 {name=l83 lab=VDD}
C {lab_pin.sym} 2120 -270 2 0 {name=l84 lab=S3B}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -140 0 0 {name=M22 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -140 0 0 {name=l85 lab=S2}
C {lab_pin.sym} -280 -170 2 0 {name=l86 lab=S3B}
C {lab_pin.sym} -280 -140 2 0 {name=l87 lab=VSS}
C {lab_pin.sym} -280 -110 2 0 {name=l88 lab=N3M}
T {S3: end of the read window; L 0.8 um lets the wordline peak at 1.01 V at ss_cold instead of 0.91 V, about twice the cell's signal} -260 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -140 0 0 {name=M23 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -140 0 0 {name=l89 lab=CK}
C {lab_pin.sym} -80 -170 2 0 {name=l90 lab=N3M}
C {lab_pin.sym} -80 -140 2 0 {name=l91 lab=VSS}
C {lab_pin.sym} -80 -110 2 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -140 0 0 {name=M24 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -140 0 0 {name=l93 lab=S3B}
C {lab_pin.sym} 120 -170 2 0 {name=l94 lab=VDD}
C {lab_pin.sym} 120 -140 2 0 {name=l95 lab=VDD}
C {lab_pin.sym} 120 -110 2 0 {name=l96 lab=S3}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -140 0 0 {name=M25 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -140 0 0 {name=l97 lab=S3B}
C {lab_pin.sym} 320 -170 2 0 {name=l98 lab=S3}
C {lab_pin.sym} 320 -140 2 0 {name=l99 lab=VSS}
C {lab_pin.sym} 320 -110 2 0 {name=l100 lab=VSS}
T {delay stages: only the forward edge is slowed, by long L on the nand pull-down and the inverter pull-up} -300 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 160 0 0 {name=M26 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 160 0 0 {name=l101 lab=CK}
C {lab_pin.sym} -280 130 2 0 {name=l102 lab=VDD}
C {lab_pin.sym} -280 160 2 0 {name=l103 lab=VDD}
C {lab_pin.sym} -280 190 2 0 {name=l104 lab=S4B}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 160 0 0 {name=M27 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 160 0 0 {name=l105 lab=S3}
C {lab_pin.sym} -80 130 2 0 {name=l106 lab=VDD}
C {lab_pin.sym} -80 160 2 0 {name=l107 lab=VDD}
C {lab_pin.sym} -80 190 2 0 {name=l108 lab=S4B}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 160 0 0 {name=M28 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 160 0 0 {name=l109 lab=S3}
C {lab_pin.sym} 120 130 2 0 {name=l110 lab=S4B}
C {lab_pin.sym} 120 160 2 0 {name=l111 lab=VSS}
C {lab_pin.sym} 120 190 2 0 {name=l112 lab=N4M}
T {S4: XFER rises, after the wordline has risen} 140 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 160 0 0 {name=M29 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 160 0 0 {name=l113 lab=CK}
C {lab_pin.sym} 320 130 2 0 {name=l114 lab=N4M}
C {lab_pin.sym} 320 160 2 0 {name=l115 lab=VSS}
C {lab_pin.sym} 320 190 2 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 160 0 0 {name=M30 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 160 0 0 {name=l117 lab=S4B}
C {lab_pin.sym} 520 130 2 0 {name=l118 lab=VDD}
C {lab_pin.sym} 520 160 2 0 {name=l119 lab=VDD}
C {lab_pin.sym} 520 190 2 0 {name=l120 lab=S4}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 160 0 0 {name=M31 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 160 0 0 {name=l121 lab=S4B}
C {lab_pin.sym} 720 130 2 0 {name=l122 lab=S4}
C {lab_pin.sym} 720 160 2 0 {name=l123 lab=VSS}
C {lab_pin.sym} 720 190 2 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 160 0 0 {name=M32 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 160 0 0 {name=l125 lab=CK}
C {lab_pin.sym} 920 130 2 0 {name=l126 lab=VDD}
C {lab_pin.sym} 920 160 2 0 {name=l127 lab=VDD}
C {lab_pin.sym} 920 190 2 0 {name=l128 lab=S5B}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 160 0 0 {name=M33 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 160 0 0 {name=l129 lab=S4}
C {lab_pin.sym} 1120 130 2 0 {name=l130 lab=VDD}
C {lab_pin.sym} 1120 160 2 0 {name=l131 lab=VDD}
C {lab_pin.sym} 1120 190 2 0 {name=l132 lab=S5B}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 160 0 0 {name=M34 l=0.72u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 160 0 0 {name=l133 lab=S4}
C {lab_pin.sym} 1320 130 2 0 {name=l134 lab=S5B}
C {lab_pin.sym} 1320 160 2 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1320 190 2 0 {name=l136 lab=N5M}
T {S5: tap 1 (FAST), sets how long XFER stays open at ss_cold} 1340 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 160 0 0 {name=M35 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 160 0 0 {name=l137 lab=CK}
C {lab_pin.sym} 1520 130 2 0 {name=l138 lab=N5M}
C {lab_pin.sym} 1520 160 2 0 {name=l139 lab=VSS}
C {lab_pin.sym} 1520 190 2 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 160 0 0 {name=M36 l=0.72u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 160 0 0 {name=l141 lab=S5B}
C {lab_pin.sym} 1720 130 2 0 {name=l142 lab=VDD}
C {lab_pin.sym} 1720 160 2 0 {name=l143 lab=VDD}
C {lab_pin.sym} 1720 190 2 0 {name=l144 lab=S5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 160 0 0 {name=M37 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 160 0 0 {name=l145 lab=S5B}
C {lab_pin.sym} 1920 130 2 0 {name=l146 lab=S5}
C {lab_pin.sym} 1920 160 2 0 {name=l147 lab=VSS}
C {lab_pin.sym} 1920 190 2 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 160 0 0 {name=M38 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 160 0 0 {name=l149 lab=CK}
C {lab_pin.sym} 2120 130 2 0 {name=l150 lab=VDD}
C {lab_pin.sym} 2120 160 2 0 {name=l151 lab=VDD}
C {lab_pin.sym} 2120 190 2 0 {name=l152 lab=S6B}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 320 0 0 {name=M39 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 320 0 0 {name=l153 lab=S5}
C {lab_pin.sym} -280 290 2 0 {name=l154 lab=VDD}
C {lab_pin.sym} -280 320 2 0 {name=l155 lab=VDD}
C {lab_pin.sym} -280 350 2 0 {name=l156 lab=S6B}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 320 0 0 {name=M40 l=1.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 320 0 0 {name=l157 lab=S5}
C {lab_pin.sym} -80 290 2 0 {name=l158 lab=S6B}
C {lab_pin.sym} -80 320 2 0 {name=l159 lab=VSS}
C {lab_pin.sym} -80 350 2 0 {name=l160 lab=N6M}
T {S6: tap 2 (ECO), one long stage: a longer L costs less energy a ps than more stages} -60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 320 0 0 {name=M41 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 320 0 0 {name=l161 lab=CK}
C {lab_pin.sym} 120 290 2 0 {name=l162 lab=N6M}
C {lab_pin.sym} 120 320 2 0 {name=l163 lab=VSS}
C {lab_pin.sym} 120 350 2 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 320 0 0 {name=M42 l=1.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 320 0 0 {name=l165 lab=S6B}
C {lab_pin.sym} 320 290 2 0 {name=l166 lab=VDD}
C {lab_pin.sym} 320 320 2 0 {name=l167 lab=VDD}
C {lab_pin.sym} 320 350 2 0 {name=l168 lab=S6}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 320 0 0 {name=M43 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 320 0 0 {name=l169 lab=S6B}
C {lab_pin.sym} 520 290 2 0 {name=l170 lab=S6}
C {lab_pin.sym} 520 320 2 0 {name=l171 lab=VSS}
C {lab_pin.sym} 520 350 2 0 {name=l172 lab=VSS}
T {read window: WLEN = CK.!(S3.!WE); a write keeps it for all of CLK high} -300 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 620 0 0 {name=M44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 620 0 0 {name=l173 lab=WEB}
C {lab_pin.sym} -280 590 2 0 {name=l174 lab=VDD}
C {lab_pin.sym} -280 620 2 0 {name=l175 lab=VDD}
C {lab_pin.sym} -280 650 2 0 {name=l176 lab=WN1}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 620 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 620 0 0 {name=l177 lab=S3}
C {lab_pin.sym} -80 590 2 0 {name=l178 lab=VDD}
C {lab_pin.sym} -80 620 2 0 {name=l179 lab=VDD}
C {lab_pin.sym} -80 650 2 0 {name=l180 lab=WN1}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 620 0 0 {name=M46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 620 0 0 {name=l181 lab=S3}
C {lab_pin.sym} 120 590 2 0 {name=l182 lab=WN1}
C {lab_pin.sym} 120 620 2 0 {name=l183 lab=VSS}
C {lab_pin.sym} 120 650 2 0 {name=l184 lab=WX1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 620 0 0 {name=M47 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 620 0 0 {name=l185 lab=WEB}
C {lab_pin.sym} 320 590 2 0 {name=l186 lab=WX1}
C {lab_pin.sym} 320 620 2 0 {name=l187 lab=VSS}
C {lab_pin.sym} 320 650 2 0 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 620 0 0 {name=M48 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 620 0 0 {name=l189 lab=CK}
C {lab_pin.sym} 520 590 2 0 {name=l190 lab=VDD}
C {lab_pin.sym} 520 620 2 0 {name=l191 lab=VDD}
C {lab_pin.sym} 520 650 2 0 {name=l192 lab=WLENB}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 620 0 0 {name=M49 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 620 0 0 {name=l193 lab=WN1}
C {lab_pin.sym} 720 590 2 0 {name=l194 lab=VDD}
C {lab_pin.sym} 720 620 2 0 {name=l195 lab=VDD}
C {lab_pin.sym} 720 650 2 0 {name=l196 lab=WLENB}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 620 0 0 {name=M50 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 620 0 0 {name=l197 lab=WN1}
C {lab_pin.sym} 920 590 2 0 {name=l198 lab=WLENB}
C {lab_pin.sym} 920 620 2 0 {name=l199 lab=VSS}
C {lab_pin.sym} 920 650 2 0 {name=l200 lab=WX2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 620 0 0 {name=M51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 620 0 0 {name=l201 lab=CK}
C {lab_pin.sym} 1120 590 2 0 {name=l202 lab=WX2}
C {lab_pin.sym} 1120 620 2 0 {name=l203 lab=VSS}
C {lab_pin.sym} 1120 650 2 0 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 620 0 0 {name=M52 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 620 0 0 {name=l205 lab=WLENB}
C {lab_pin.sym} 1320 590 2 0 {name=l206 lab=VDD}
C {lab_pin.sym} 1320 620 2 0 {name=l207 lab=VDD}
C {lab_pin.sym} 1320 650 2 0 {name=l208 lab=WLEN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 620 0 0 {name=M53 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 620 0 0 {name=l209 lab=WLENB}
C {lab_pin.sym} 1520 590 2 0 {name=l210 lab=WLEN}
C {lab_pin.sym} 1520 620 2 0 {name=l211 lab=VSS}
C {lab_pin.sym} 1520 650 2 0 {name=l212 lab=VSS}
T {write window: WEN = S3.WE} -300 820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 920 0 0 {name=M54 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 920 0 0 {name=l213 lab=S3}
C {lab_pin.sym} -280 890 2 0 {name=l214 lab=VDD}
C {lab_pin.sym} -280 920 2 0 {name=l215 lab=VDD}
C {lab_pin.sym} -280 950 2 0 {name=l216 lab=WENB}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 920 0 0 {name=M55 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 920 0 0 {name=l217 lab=WE}
C {lab_pin.sym} -80 890 2 0 {name=l218 lab=VDD}
C {lab_pin.sym} -80 920 2 0 {name=l219 lab=VDD}
C {lab_pin.sym} -80 950 2 0 {name=l220 lab=WENB}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 920 0 0 {name=M56 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 920 0 0 {name=l221 lab=S3}
C {lab_pin.sym} 120 890 2 0 {name=l222 lab=WENB}
C {lab_pin.sym} 120 920 2 0 {name=l223 lab=VSS}
C {lab_pin.sym} 120 950 2 0 {name=l224 lab=WX3}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 920 0 0 {name=M57 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 920 0 0 {name=l225 lab=WE}
C {lab_pin.sym} 320 890 2 0 {name=l226 lab=WX3}
C {lab_pin.sym} 320 920 2 0 {name=l227 lab=VSS}
C {lab_pin.sym} 320 950 2 0 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 920 0 0 {name=M58 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 920 0 0 {name=l229 lab=WENB}
C {lab_pin.sym} 520 890 2 0 {name=l230 lab=VDD}
C {lab_pin.sym} 520 920 2 0 {name=l231 lab=VDD}
C {lab_pin.sym} 520 950 2 0 {name=l232 lab=WEN}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 920 0 0 {name=M59 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 920 0 0 {name=l233 lab=WENB}
C {lab_pin.sym} 720 890 2 0 {name=l234 lab=WEN}
C {lab_pin.sym} 720 920 2 0 {name=l235 lab=VSS}
C {lab_pin.sym} 720 950 2 0 {name=l236 lab=VSS}
T {tap select: SP = !WE.(S5.!ECO + S6.ECO)} -300 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 1220 0 0 {name=M60 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 1220 0 0 {name=l237 lab=WEB}
C {lab_pin.sym} -280 1190 2 0 {name=l238 lab=VDD}
C {lab_pin.sym} -280 1220 2 0 {name=l239 lab=VDD}
C {lab_pin.sym} -280 1250 2 0 {name=l240 lab=SPB}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1220 0 0 {name=M61 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 1220 0 0 {name=l241 lab=S5}
C {lab_pin.sym} -80 1190 2 0 {name=l242 lab=VDD}
C {lab_pin.sym} -80 1220 2 0 {name=l243 lab=VDD}
C {lab_pin.sym} -80 1250 2 0 {name=l244 lab=WX5}
T {weak, long pull-ups: S5 and S6 rise slowly and must not fight the pull-down} -60 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1220 0 0 {name=M62 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1220 0 0 {name=l245 lab=ECOB}
C {lab_pin.sym} 120 1190 2 0 {name=l246 lab=VDD}
C {lab_pin.sym} 120 1220 2 0 {name=l247 lab=VDD}
C {lab_pin.sym} 120 1250 2 0 {name=l248 lab=WX5}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1220 0 0 {name=M63 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1220 0 0 {name=l249 lab=S6}
C {lab_pin.sym} 320 1190 2 0 {name=l250 lab=WX5}
C {lab_pin.sym} 320 1220 2 0 {name=l251 lab=VDD}
C {lab_pin.sym} 320 1250 2 0 {name=l252 lab=SPB}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1220 0 0 {name=M64 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1220 0 0 {name=l253 lab=ECO}
C {lab_pin.sym} 520 1190 2 0 {name=l254 lab=WX5}
C {lab_pin.sym} 520 1220 2 0 {name=l255 lab=VDD}
C {lab_pin.sym} 520 1250 2 0 {name=l256 lab=SPB}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1220 0 0 {name=M65 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1220 0 0 {name=l257 lab=S5}
C {lab_pin.sym} 720 1190 2 0 {name=l258 lab=SPB}
C {lab_pin.sym} 720 1220 2 0 {name=l259 lab=VSS}
C {lab_pin.sym} 720 1250 2 0 {name=l260 lab=WX6}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1220 0 0 {name=M66 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1220 0 0 {name=l261 lab=ECOB}
C {lab_pin.sym} 920 1190 2 0 {name=l262 lab=WX6}
C {lab_pin.sym} 920 1220 2 0 {name=l263 lab=VSS}
C {lab_pin.sym} 920 1250 2 0 {name=l264 lab=WX8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1220 0 0 {name=M67 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1220 0 0 {name=l265 lab=S6}
C {lab_pin.sym} 1120 1190 2 0 {name=l266 lab=SPB}
C {lab_pin.sym} 1120 1220 2 0 {name=l267 lab=VSS}
C {lab_pin.sym} 1120 1250 2 0 {name=l268 lab=WX7}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1220 0 0 {name=M68 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1220 0 0 {name=l269 lab=ECO}
C {lab_pin.sym} 1320 1190 2 0 {name=l270 lab=WX7}
C {lab_pin.sym} 1320 1220 2 0 {name=l271 lab=VSS}
C {lab_pin.sym} 1320 1250 2 0 {name=l272 lab=WX8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1220 0 0 {name=M69 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1220 0 0 {name=l273 lab=WEB}
C {lab_pin.sym} 1520 1190 2 0 {name=l274 lab=WX8}
C {lab_pin.sym} 1520 1220 2 0 {name=l275 lab=VSS}
C {lab_pin.sym} 1520 1250 2 0 {name=l276 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1220 0 0 {name=M70 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 1220 0 0 {name=l277 lab=SPB}
C {lab_pin.sym} 1720 1190 2 0 {name=l278 lab=VDD}
C {lab_pin.sym} 1720 1220 2 0 {name=l279 lab=VDD}
C {lab_pin.sym} 1720 1250 2 0 {name=l280 lab=SP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1220 0 0 {name=M71 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 1220 0 0 {name=l281 lab=SPB}
C {lab_pin.sym} 1920 1190 2 0 {name=l282 lab=SP}
C {lab_pin.sym} 1920 1220 2 0 {name=l283 lab=VSS}
C {lab_pin.sym} 1920 1250 2 0 {name=l284 lab=VSS}
T {transfer window: XFER = S4.!WE.!SP, held low by CK in CLK low} -300 1420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 1520 0 0 {name=M72 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 1520 0 0 {name=l285 lab=S4}
C {lab_pin.sym} -280 1490 2 0 {name=l286 lab=VDD}
C {lab_pin.sym} -280 1520 2 0 {name=l287 lab=VDD}
C {lab_pin.sym} -280 1550 2 0 {name=l288 lab=XN}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1520 0 0 {name=M73 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 1520 0 0 {name=l289 lab=WEB}
C {lab_pin.sym} -80 1490 2 0 {name=l290 lab=VDD}
C {lab_pin.sym} -80 1520 2 0 {name=l291 lab=VDD}
C {lab_pin.sym} -80 1550 2 0 {name=l292 lab=XN}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1520 0 0 {name=M74 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1520 0 0 {name=l293 lab=CK}
C {lab_pin.sym} 120 1490 2 0 {name=l294 lab=VDD}
C {lab_pin.sym} 120 1520 2 0 {name=l295 lab=VDD}
C {lab_pin.sym} 120 1550 2 0 {name=l296 lab=XN}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1520 0 0 {name=M75 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1520 0 0 {name=l297 lab=S4}
C {lab_pin.sym} 320 1490 2 0 {name=l298 lab=XN}
C {lab_pin.sym} 320 1520 2 0 {name=l299 lab=VSS}
C {lab_pin.sym} 320 1550 2 0 {name=l300 lab=WX9}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1520 0 0 {name=M76 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1520 0 0 {name=l301 lab=CK}
C {lab_pin.sym} 520 1490 2 0 {name=l302 lab=WX9}
C {lab_pin.sym} 520 1520 2 0 {name=l303 lab=VSS}
C {lab_pin.sym} 520 1550 2 0 {name=l304 lab=WX10}
T {CK in XN: XFER cannot pulse while the taps reset} 540 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1520 0 0 {name=M77 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1520 0 0 {name=l305 lab=WEB}
C {lab_pin.sym} 720 1490 2 0 {name=l306 lab=WX10}
C {lab_pin.sym} 720 1520 2 0 {name=l307 lab=VSS}
C {lab_pin.sym} 720 1550 2 0 {name=l308 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1520 0 0 {name=M78 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1520 0 0 {name=l309 lab=XN}
C {lab_pin.sym} 920 1490 2 0 {name=l310 lab=VDD}
C {lab_pin.sym} 920 1520 2 0 {name=l311 lab=VDD}
C {lab_pin.sym} 920 1550 2 0 {name=l312 lab=WX11}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1520 0 0 {name=M79 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 1520 0 0 {name=l313 lab=SP}
C {lab_pin.sym} 1120 1490 2 0 {name=l314 lab=WX11}
C {lab_pin.sym} 1120 1520 2 0 {name=l315 lab=VDD}
C {lab_pin.sym} 1120 1550 2 0 {name=l316 lab=XFER}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1520 0 0 {name=M80 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1520 0 0 {name=l317 lab=XN}
C {lab_pin.sym} 1320 1490 2 0 {name=l318 lab=XFER}
C {lab_pin.sym} 1320 1520 2 0 {name=l319 lab=VSS}
C {lab_pin.sym} 1320 1550 2 0 {name=l320 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1520 0 0 {name=M81 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1520 0 0 {name=l321 lab=SP}
C {lab_pin.sym} 1520 1490 2 0 {name=l322 lab=XFER}
C {lab_pin.sym} 1520 1520 2 0 {name=l323 lab=VSS}
C {lab_pin.sym} 1520 1550 2 0 {name=l324 lab=VSS}
T {sense enable: SAE = SP.CK one inverter and the nor later than XFER falls} -300 1720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 1820 0 0 {name=M82 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 1820 0 0 {name=l325 lab=SP}
C {lab_pin.sym} -280 1790 2 0 {name=l326 lab=VDD}
C {lab_pin.sym} -280 1820 2 0 {name=l327 lab=VDD}
C {lab_pin.sym} -280 1850 2 0 {name=l328 lab=SPD}
T {SPD: the delay that keeps SAE over 50 ps behind XFER at ff, -40 C} -260 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1820 0 0 {name=M83 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 1820 0 0 {name=l329 lab=SP}
C {lab_pin.sym} -80 1790 2 0 {name=l330 lab=SPD}
C {lab_pin.sym} -80 1820 2 0 {name=l331 lab=VSS}
C {lab_pin.sym} -80 1850 2 0 {name=l332 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1820 0 0 {name=M84 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1820 0 0 {name=l333 lab=CKB}
C {lab_pin.sym} 120 1790 2 0 {name=l334 lab=VDD}
C {lab_pin.sym} 120 1820 2 0 {name=l335 lab=VDD}
C {lab_pin.sym} 120 1850 2 0 {name=l336 lab=WX13}
T {SAE falls with CKB at once when CLK falls} 140 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1820 0 0 {name=M85 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1820 0 0 {name=l337 lab=SPD}
C {lab_pin.sym} 320 1790 2 0 {name=l338 lab=WX13}
C {lab_pin.sym} 320 1820 2 0 {name=l339 lab=VDD}
C {lab_pin.sym} 320 1850 2 0 {name=l340 lab=SAE}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1820 0 0 {name=M86 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1820 0 0 {name=l341 lab=SPD}
C {lab_pin.sym} 520 1790 2 0 {name=l342 lab=SAE}
C {lab_pin.sym} 520 1820 2 0 {name=l343 lab=VSS}
C {lab_pin.sym} 520 1850 2 0 {name=l344 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1820 0 0 {name=M87 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1820 0 0 {name=l345 lab=CKB}
C {lab_pin.sym} 720 1790 2 0 {name=l346 lab=SAE}
C {lab_pin.sym} 720 1820 2 0 {name=l347 lab=VSS}
C {lab_pin.sym} 720 1850 2 0 {name=l348 lab=VSS}
T {reset: RST rises only once SAE is low, soon enough to clear SN and SNB in a 2 ns CLK low} -300 2020 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 2120 0 0 {name=M88 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 2120 0 0 {name=l349 lab=CK}
C {lab_pin.sym} -280 2090 2 0 {name=l350 lab=VDD}
C {lab_pin.sym} -280 2120 2 0 {name=l351 lab=VDD}
C {lab_pin.sym} -280 2150 2 0 {name=l352 lab=WX14}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 2120 0 0 {name=M89 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 2120 0 0 {name=l353 lab=SAE}
C {lab_pin.sym} -80 2090 2 0 {name=l354 lab=WX14}
C {lab_pin.sym} -80 2120 2 0 {name=l355 lab=VDD}
C {lab_pin.sym} -80 2150 2 0 {name=l356 lab=RST}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2120 0 0 {name=M90 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 2120 0 0 {name=l357 lab=CK}
C {lab_pin.sym} 120 2090 2 0 {name=l358 lab=RST}
C {lab_pin.sym} 120 2120 2 0 {name=l359 lab=VSS}
C {lab_pin.sym} 120 2150 2 0 {name=l360 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2120 0 0 {name=M91 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2120 0 0 {name=l361 lab=SAE}
C {lab_pin.sym} 320 2090 2 0 {name=l362 lab=RST}
C {lab_pin.sym} 320 2120 2 0 {name=l363 lab=VSS}
C {lab_pin.sym} 320 2150 2 0 {name=l364 lab=VSS}
T {precharge: PCHB falls once CK or the restore tap and WLEN and WEN are low; from CKB, RES, WLENB and WENB, so that it falls early after a write} -300 2320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 2420 0 0 {name=M92 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 2420 0 0 {name=l365 lab=CKB}
C {lab_pin.sym} -280 2390 2 0 {name=l366 lab=WX17}
C {lab_pin.sym} -280 2420 2 0 {name=l367 lab=VDD}
C {lab_pin.sym} -280 2450 2 0 {name=l368 lab=PX}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 2420 0 0 {name=M93 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 2420 0 0 {name=l369 lab=WLENB}
C {lab_pin.sym} -80 2390 2 0 {name=l370 lab=VDD}
C {lab_pin.sym} -80 2420 2 0 {name=l371 lab=VDD}
C {lab_pin.sym} -80 2450 2 0 {name=l372 lab=PX}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2420 0 0 {name=M94 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 2420 0 0 {name=l373 lab=WENB}
C {lab_pin.sym} 120 2390 2 0 {name=l374 lab=VDD}
C {lab_pin.sym} 120 2420 2 0 {name=l375 lab=VDD}
C {lab_pin.sym} 120 2450 2 0 {name=l376 lab=PX}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2420 0 0 {name=M95 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2420 0 0 {name=l377 lab=CKB}
C {lab_pin.sym} 320 2390 2 0 {name=l378 lab=PX}
C {lab_pin.sym} 320 2420 2 0 {name=l379 lab=VSS}
C {lab_pin.sym} 320 2450 2 0 {name=l380 lab=WX15}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2420 0 0 {name=M96 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2420 0 0 {name=l381 lab=WLENB}
C {lab_pin.sym} 520 2390 2 0 {name=l382 lab=WX15}
C {lab_pin.sym} 520 2420 2 0 {name=l383 lab=VSS}
C {lab_pin.sym} 520 2450 2 0 {name=l384 lab=WX16}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2420 0 0 {name=M97 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2420 0 0 {name=l385 lab=WENB}
C {lab_pin.sym} 720 2390 2 0 {name=l386 lab=WX16}
C {lab_pin.sym} 720 2420 2 0 {name=l387 lab=VSS}
C {lab_pin.sym} 720 2450 2 0 {name=l388 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2420 0 0 {name=M98 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 2420 0 0 {name=l389 lab=PX}
C {lab_pin.sym} 920 2390 2 0 {name=l390 lab=VDD}
C {lab_pin.sym} 920 2420 2 0 {name=l391 lab=VDD}
C {lab_pin.sym} 920 2450 2 0 {name=l392 lab=PN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2420 0 0 {name=M99 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 2420 0 0 {name=l393 lab=PX}
C {lab_pin.sym} 1120 2390 2 0 {name=l394 lab=PN}
C {lab_pin.sym} 1120 2420 2 0 {name=l395 lab=VSS}
C {lab_pin.sym} 1120 2450 2 0 {name=l396 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2420 0 0 {name=M100 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2420 0 0 {name=l397 lab=PN}
C {lab_pin.sym} 1320 2390 2 0 {name=l398 lab=VDD}
C {lab_pin.sym} 1320 2420 2 0 {name=l399 lab=VDD}
C {lab_pin.sym} 1320 2450 2 0 {name=l400 lab=PCHB}
T {PCHB driver: four columns of precharge gates, 14 um} 1340 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2420 0 0 {name=M101 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2420 0 0 {name=l401 lab=PN}
C {lab_pin.sym} 1520 2390 2 0 {name=l402 lab=PCHB}
C {lab_pin.sym} 1520 2420 2 0 {name=l403 lab=VSS}
C {lab_pin.sym} 1520 2450 2 0 {name=l404 lab=VSS}
T {wire loads of the control lines, estimates} -300 2620 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -300 2760 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -300 2730 0 0 {name=l405 lab=PCHB}
C {lab_pin.sym} -300 2790 0 0 {name=l406 lab=VSS}
T {PCHB across four columns, 30 um} -260 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -100 2760 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} -100 2730 0 0 {name=l407 lab=SAE}
C {lab_pin.sym} -100 2790 0 0 {name=l408 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 2760 0 0 {name=C3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 100 2730 0 0 {name=l409 lab=XFER}
C {lab_pin.sym} 100 2790 0 0 {name=l410 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 2760 0 0 {name=C4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 300 2730 0 0 {name=l411 lab=RST}
C {lab_pin.sym} 300 2790 0 0 {name=l412 lab=VSS}
T {restore tap: three stages after SAE, so that PCHB falls again once the latch has decided (0.12 to 0.46 ns after the output, extracted core, five corners); a write has no SAE and no restore} -300 2920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2420 0 0 {name=M102 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 2420 0 0 {name=l413 lab=RES}
C {lab_pin.sym} 1720 2390 2 0 {name=l414 lab=VDD}
C {lab_pin.sym} 1720 2420 2 0 {name=l415 lab=VDD}
C {lab_pin.sym} 1720 2450 2 0 {name=l416 lab=WX17}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 2420 0 0 {name=M103 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 2420 0 0 {name=l417 lab=RES}
C {lab_pin.sym} 1920 2390 2 0 {name=l418 lab=PX}
C {lab_pin.sym} 1920 2420 2 0 {name=l419 lab=VSS}
C {lab_pin.sym} 1920 2450 2 0 {name=l420 lab=WX15}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 3020 0 0 {name=M104 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 3020 0 0 {name=l421 lab=CK}
C {lab_pin.sym} -280 2990 2 0 {name=l422 lab=VDD}
C {lab_pin.sym} -280 3020 2 0 {name=l423 lab=VDD}
C {lab_pin.sym} -280 3050 2 0 {name=l424 lab=R1B}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 3020 0 0 {name=M105 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 3020 0 0 {name=l425 lab=SAE}
C {lab_pin.sym} -80 2990 2 0 {name=l426 lab=VDD}
C {lab_pin.sym} -80 3020 2 0 {name=l427 lab=VDD}
C {lab_pin.sym} -80 3050 2 0 {name=l428 lab=R1B}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3020 0 0 {name=M106 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 3020 0 0 {name=l429 lab=SAE}
C {lab_pin.sym} 120 2990 2 0 {name=l430 lab=R1B}
C {lab_pin.sym} 120 3020 2 0 {name=l431 lab=VSS}
C {lab_pin.sym} 120 3050 2 0 {name=l432 lab=RX1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3020 0 0 {name=M107 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3020 0 0 {name=l433 lab=CK}
C {lab_pin.sym} 320 2990 2 0 {name=l434 lab=RX1}
C {lab_pin.sym} 320 3020 2 0 {name=l435 lab=VSS}
C {lab_pin.sym} 320 3050 2 0 {name=l436 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3020 0 0 {name=M108 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 3020 0 0 {name=l437 lab=R1B}
C {lab_pin.sym} 520 2990 2 0 {name=l438 lab=VDD}
C {lab_pin.sym} 520 3020 2 0 {name=l439 lab=VDD}
C {lab_pin.sym} 520 3050 2 0 {name=l440 lab=R1}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3020 0 0 {name=M109 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 3020 0 0 {name=l441 lab=R1B}
C {lab_pin.sym} 720 2990 2 0 {name=l442 lab=R1}
C {lab_pin.sym} 720 3020 2 0 {name=l443 lab=VSS}
C {lab_pin.sym} 720 3050 2 0 {name=l444 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 3220 0 0 {name=M110 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 3220 0 0 {name=l445 lab=CK}
C {lab_pin.sym} -280 3190 2 0 {name=l446 lab=VDD}
C {lab_pin.sym} -280 3220 2 0 {name=l447 lab=VDD}
C {lab_pin.sym} -280 3250 2 0 {name=l448 lab=R2B}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 3220 0 0 {name=M111 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 3220 0 0 {name=l449 lab=R1}
C {lab_pin.sym} -80 3190 2 0 {name=l450 lab=VDD}
C {lab_pin.sym} -80 3220 2 0 {name=l451 lab=VDD}
C {lab_pin.sym} -80 3250 2 0 {name=l452 lab=R2B}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3220 0 0 {name=M112 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 3220 0 0 {name=l453 lab=R1}
C {lab_pin.sym} 120 3190 2 0 {name=l454 lab=R2B}
C {lab_pin.sym} 120 3220 2 0 {name=l455 lab=VSS}
C {lab_pin.sym} 120 3250 2 0 {name=l456 lab=RX2}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3220 0 0 {name=M113 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3220 0 0 {name=l457 lab=CK}
C {lab_pin.sym} 320 3190 2 0 {name=l458 lab=RX2}
C {lab_pin.sym} 320 3220 2 0 {name=l459 lab=VSS}
C {lab_pin.sym} 320 3250 2 0 {name=l460 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3220 0 0 {name=M114 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 3220 0 0 {name=l461 lab=R2B}
C {lab_pin.sym} 520 3190 2 0 {name=l462 lab=VDD}
C {lab_pin.sym} 520 3220 2 0 {name=l463 lab=VDD}
C {lab_pin.sym} 520 3250 2 0 {name=l464 lab=R2}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3220 0 0 {name=M115 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 3220 0 0 {name=l465 lab=R2B}
C {lab_pin.sym} 720 3190 2 0 {name=l466 lab=R2}
C {lab_pin.sym} 720 3220 2 0 {name=l467 lab=VSS}
C {lab_pin.sym} 720 3250 2 0 {name=l468 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 3420 0 0 {name=M116 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 3420 0 0 {name=l469 lab=CK}
C {lab_pin.sym} -280 3390 2 0 {name=l470 lab=VDD}
C {lab_pin.sym} -280 3420 2 0 {name=l471 lab=VDD}
C {lab_pin.sym} -280 3450 2 0 {name=l472 lab=R3B}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 3420 0 0 {name=M117 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 3420 0 0 {name=l473 lab=R2}
C {lab_pin.sym} -80 3390 2 0 {name=l474 lab=VDD}
C {lab_pin.sym} -80 3420 2 0 {name=l475 lab=VDD}
C {lab_pin.sym} -80 3450 2 0 {name=l476 lab=R3B}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3420 0 0 {name=M118 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 3420 0 0 {name=l477 lab=R2}
C {lab_pin.sym} 120 3390 2 0 {name=l478 lab=R3B}
C {lab_pin.sym} 120 3420 2 0 {name=l479 lab=VSS}
C {lab_pin.sym} 120 3450 2 0 {name=l480 lab=RX3}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3420 0 0 {name=M119 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3420 0 0 {name=l481 lab=CK}
C {lab_pin.sym} 320 3390 2 0 {name=l482 lab=RX3}
C {lab_pin.sym} 320 3420 2 0 {name=l483 lab=VSS}
C {lab_pin.sym} 320 3450 2 0 {name=l484 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3420 0 0 {name=M120 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 3420 0 0 {name=l485 lab=R3B}
C {lab_pin.sym} 520 3390 2 0 {name=l486 lab=VDD}
C {lab_pin.sym} 520 3420 2 0 {name=l487 lab=VDD}
C {lab_pin.sym} 520 3450 2 0 {name=l488 lab=RES}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3420 0 0 {name=M121 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 3420 0 0 {name=l489 lab=R3B}
C {lab_pin.sym} 720 3390 2 0 {name=l490 lab=RES}
C {lab_pin.sym} 720 3420 2 0 {name=l491 lab=VSS}
C {lab_pin.sym} 720 3450 2 0 {name=l492 lab=VSS}
