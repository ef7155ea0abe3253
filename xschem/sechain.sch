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
T {clock buffer} -300 -1010 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -900 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -900 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} -280 -930 2 0 {name=l2 lab=VDD}
C {lab_pin.sym} -280 -900 2 0 {name=l3 lab=VDD}
C {lab_pin.sym} -280 -870 2 0 {name=l4 lab=CKB}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -780 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -780 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} -280 -810 2 0 {name=l6 lab=CKB}
C {lab_pin.sym} -280 -780 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} -280 -750 2 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -900 0 0 {name=M3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -900 0 0 {name=l9 lab=CKB}
C {lab_pin.sym} -80 -930 2 0 {name=l10 lab=VDD}
C {lab_pin.sym} -80 -900 2 0 {name=l11 lab=VDD}
C {lab_pin.sym} -80 -870 2 0 {name=l12 lab=CK}
T {CK: about 16 gate inputs} -40 -915 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -780 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -780 0 0 {name=l13 lab=CKB}
C {lab_pin.sym} -80 -810 2 0 {name=l14 lab=CK}
C {lab_pin.sym} -80 -780 2 0 {name=l15 lab=VSS}
C {lab_pin.sym} -80 -750 2 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -900 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -900 0 0 {name=l17 lab=WE}
C {lab_pin.sym} 220 -930 2 0 {name=l18 lab=VDD}
C {lab_pin.sym} 220 -900 2 0 {name=l19 lab=VDD}
C {lab_pin.sym} 220 -870 2 0 {name=l20 lab=WEB}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -780 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -780 0 0 {name=l21 lab=WE}
C {lab_pin.sym} 220 -810 2 0 {name=l22 lab=WEB}
C {lab_pin.sym} 220 -780 2 0 {name=l23 lab=VSS}
C {lab_pin.sym} 220 -750 2 0 {name=l24 lab=VSS}
T {delay chain: each stage is nand(CK, previous) and an inverter, so CK low clears every tap at once} -300 -640 0 0 0.3 0.3 {}
T {only the forward edge is slowed: long L on the nand pull-down and the inverter pull-up} -300 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -500 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -500 0 0 {name=l25 lab=CK}
C {lab_pin.sym} -280 -530 2 0 {name=l26 lab=VDD}
C {lab_pin.sym} -280 -500 2 0 {name=l27 lab=VDD}
C {lab_pin.sym} -280 -470 2 0 {name=l28 lab=S1B}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -500 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -500 0 0 {name=l29 lab=CK}
C {lab_pin.sym} -80 -530 2 0 {name=l30 lab=VDD}
C {lab_pin.sym} -80 -500 2 0 {name=l31 lab=VDD}
C {lab_pin.sym} -80 -470 2 0 {name=l32 lab=S1B}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -380 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -380 0 0 {name=l33 lab=CK}
C {lab_pin.sym} -280 -410 2 0 {name=l34 lab=S1B}
C {lab_pin.sym} -280 -380 2 0 {name=l35 lab=VSS}
C {lab_pin.sym} -280 -350 2 0 {name=l36 lab=N1M}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -260 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -260 0 0 {name=l37 lab=CK}
C {lab_pin.sym} -280 -290 2 0 {name=l38 lab=N1M}
C {lab_pin.sym} -280 -260 2 0 {name=l39 lab=VSS}
C {lab_pin.sym} -280 -230 2 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -380 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -380 0 0 {name=l41 lab=S1B}
C {lab_pin.sym} -80 -410 2 0 {name=l42 lab=VDD}
C {lab_pin.sym} -80 -380 2 0 {name=l43 lab=VDD}
C {lab_pin.sym} -80 -350 2 0 {name=l44 lab=S1}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -260 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -260 0 0 {name=l45 lab=S1B}
C {lab_pin.sym} -80 -290 2 0 {name=l46 lab=S1}
C {lab_pin.sym} -80 -260 2 0 {name=l47 lab=VSS}
C {lab_pin.sym} -80 -230 2 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -500 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -500 0 0 {name=l49 lab=S1}
C {lab_pin.sym} 120 -530 2 0 {name=l50 lab=VDD}
C {lab_pin.sym} 120 -500 2 0 {name=l51 lab=VDD}
C {lab_pin.sym} 120 -470 2 0 {name=l52 lab=S2B}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -500 0 0 {name=l53 lab=CK}
C {lab_pin.sym} 320 -530 2 0 {name=l54 lab=VDD}
C {lab_pin.sym} 320 -500 2 0 {name=l55 lab=VDD}
C {lab_pin.sym} 320 -470 2 0 {name=l56 lab=S2B}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -380 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -380 0 0 {name=l57 lab=S1}
C {lab_pin.sym} 120 -410 2 0 {name=l58 lab=S2B}
C {lab_pin.sym} 120 -380 2 0 {name=l59 lab=VSS}
C {lab_pin.sym} 120 -350 2 0 {name=l60 lab=N2M}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -260 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -260 0 0 {name=l61 lab=CK}
C {lab_pin.sym} 120 -290 2 0 {name=l62 lab=N2M}
C {lab_pin.sym} 120 -260 2 0 {name=l63 lab=VSS}
C {lab_pin.sym} 120 -230 2 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -380 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -380 0 0 {name=l65 lab=S2B}
C {lab_pin.sym} 320 -410 2 0 {name=l66 lab=VDD}
C {lab_pin.sym} 320 -380 2 0 {name=l67 lab=VDD}
C {lab_pin.sym} 320 -350 2 0 {name=l68 lab=S2}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -260 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -260 0 0 {name=l69 lab=S2B}
C {lab_pin.sym} 320 -290 2 0 {name=l70 lab=S2}
C {lab_pin.sym} 320 -260 2 0 {name=l71 lab=VSS}
C {lab_pin.sym} 320 -230 2 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -500 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -500 0 0 {name=l73 lab=S2}
C {lab_pin.sym} 520 -530 2 0 {name=l74 lab=VDD}
C {lab_pin.sym} 520 -500 2 0 {name=l75 lab=VDD}
C {lab_pin.sym} 520 -470 2 0 {name=l76 lab=S3B}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -500 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -500 0 0 {name=l77 lab=CK}
C {lab_pin.sym} 720 -530 2 0 {name=l78 lab=VDD}
C {lab_pin.sym} 720 -500 2 0 {name=l79 lab=VDD}
C {lab_pin.sym} 720 -470 2 0 {name=l80 lab=S3B}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -380 0 0 {name=M21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -380 0 0 {name=l81 lab=S2}
C {lab_pin.sym} 520 -410 2 0 {name=l82 lab=S3B}
C {lab_pin.sym} 520 -380 2 0 {name=l83 lab=VSS}
C {lab_pin.sym} 520 -350 2 0 {name=l84 lab=N3M}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -260 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -260 0 0 {name=l85 lab=CK}
C {lab_pin.sym} 520 -290 2 0 {name=l86 lab=N3M}
C {lab_pin.sym} 520 -260 2 0 {name=l87 lab=VSS}
C {lab_pin.sym} 520 -230 2 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -380 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -380 0 0 {name=l89 lab=S3B}
C {lab_pin.sym} 720 -410 2 0 {name=l90 lab=VDD}
C {lab_pin.sym} 720 -380 2 0 {name=l91 lab=VDD}
C {lab_pin.sym} 720 -350 2 0 {name=l92 lab=S3}
T {S3: end of the read window} 680 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -260 0 0 {name=M24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -260 0 0 {name=l93 lab=S3B}
C {lab_pin.sym} 720 -290 2 0 {name=l94 lab=S3}
C {lab_pin.sym} 720 -260 2 0 {name=l95 lab=VSS}
C {lab_pin.sym} 720 -230 2 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -500 0 0 {name=M25 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -500 0 0 {name=l97 lab=S3}
C {lab_pin.sym} 920 -530 2 0 {name=l98 lab=VDD}
C {lab_pin.sym} 920 -500 2 0 {name=l99 lab=VDD}
C {lab_pin.sym} 920 -470 2 0 {name=l100 lab=S4B}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -500 0 0 {name=M26 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -500 0 0 {name=l101 lab=CK}
C {lab_pin.sym} 1120 -530 2 0 {name=l102 lab=VDD}
C {lab_pin.sym} 1120 -500 2 0 {name=l103 lab=VDD}
C {lab_pin.sym} 1120 -470 2 0 {name=l104 lab=S4B}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -380 0 0 {name=M27 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -380 0 0 {name=l105 lab=S3}
C {lab_pin.sym} 920 -410 2 0 {name=l106 lab=S4B}
C {lab_pin.sym} 920 -380 2 0 {name=l107 lab=VSS}
C {lab_pin.sym} 920 -350 2 0 {name=l108 lab=N4M}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -260 0 0 {name=M28 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -260 0 0 {name=l109 lab=CK}
C {lab_pin.sym} 920 -290 2 0 {name=l110 lab=N4M}
C {lab_pin.sym} 920 -260 2 0 {name=l111 lab=VSS}
C {lab_pin.sym} 920 -230 2 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -380 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -380 0 0 {name=l113 lab=S4B}
C {lab_pin.sym} 1120 -410 2 0 {name=l114 lab=VDD}
C {lab_pin.sym} 1120 -380 2 0 {name=l115 lab=VDD}
C {lab_pin.sym} 1120 -350 2 0 {name=l116 lab=S4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -260 0 0 {name=M30 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -260 0 0 {name=l117 lab=S4B}
C {lab_pin.sym} 1120 -290 2 0 {name=l118 lab=S4}
C {lab_pin.sym} 1120 -260 2 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1120 -230 2 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -500 0 0 {name=M31 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -500 0 0 {name=l121 lab=S4}
C {lab_pin.sym} 1320 -530 2 0 {name=l122 lab=VDD}
C {lab_pin.sym} 1320 -500 2 0 {name=l123 lab=VDD}
C {lab_pin.sym} 1320 -470 2 0 {name=l124 lab=S5B}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -500 0 0 {name=M32 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -500 0 0 {name=l125 lab=CK}
C {lab_pin.sym} 1520 -530 2 0 {name=l126 lab=VDD}
C {lab_pin.sym} 1520 -500 2 0 {name=l127 lab=VDD}
C {lab_pin.sym} 1520 -470 2 0 {name=l128 lab=S5B}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -380 0 0 {name=M33 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -380 0 0 {name=l129 lab=S4}
C {lab_pin.sym} 1320 -410 2 0 {name=l130 lab=S5B}
C {lab_pin.sym} 1320 -380 2 0 {name=l131 lab=VSS}
C {lab_pin.sym} 1320 -350 2 0 {name=l132 lab=N5M}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -260 0 0 {name=M34 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -260 0 0 {name=l133 lab=CK}
C {lab_pin.sym} 1320 -290 2 0 {name=l134 lab=N5M}
C {lab_pin.sym} 1320 -260 2 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1320 -230 2 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -380 0 0 {name=M35 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -380 0 0 {name=l137 lab=S5B}
C {lab_pin.sym} 1520 -410 2 0 {name=l138 lab=VDD}
C {lab_pin.sym} 1520 -380 2 0 {name=l139 lab=VDD}
C {lab_pin.sym} 1520 -350 2 0 {name=l140 lab=S5}
T {S5: XFER rises, after the wordline has risen} 1480 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -260 0 0 {name=M36 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -260 0 0 {name=l141 lab=S5B}
C {lab_pin.sym} 1520 -290 2 0 {name=l142 lab=S5}
C {lab_pin.sym} 1520 -260 2 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1520 -230 2 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -500 0 0 {name=M37 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -500 0 0 {name=l145 lab=S5}
C {lab_pin.sym} 1720 -530 2 0 {name=l146 lab=VDD}
C {lab_pin.sym} 1720 -500 2 0 {name=l147 lab=VDD}
C {lab_pin.sym} 1720 -470 2 0 {name=l148 lab=S6B}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -500 0 0 {name=M38 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -500 0 0 {name=l149 lab=CK}
C {lab_pin.sym} 1920 -530 2 0 {name=l150 lab=VDD}
C {lab_pin.sym} 1920 -500 2 0 {name=l151 lab=VDD}
C {lab_pin.sym} 1920 -470 2 0 {name=l152 lab=S6B}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -380 0 0 {name=M39 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -380 0 0 {name=l153 lab=S5}
C {lab_pin.sym} 1720 -410 2 0 {name=l154 lab=S6B}
C {lab_pin.sym} 1720 -380 2 0 {name=l155 lab=VSS}
C {lab_pin.sym} 1720 -350 2 0 {name=l156 lab=N6M}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -260 0 0 {name=M40 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -260 0 0 {name=l157 lab=CK}
C {lab_pin.sym} 1720 -290 2 0 {name=l158 lab=N6M}
C {lab_pin.sym} 1720 -260 2 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1720 -230 2 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -380 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -380 0 0 {name=l161 lab=S6B}
C {lab_pin.sym} 1920 -410 2 0 {name=l162 lab=VDD}
C {lab_pin.sym} 1920 -380 2 0 {name=l163 lab=VDD}
C {lab_pin.sym} 1920 -350 2 0 {name=l164 lab=S6}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -260 0 0 {name=M42 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -260 0 0 {name=l165 lab=S6B}
C {lab_pin.sym} 1920 -290 2 0 {name=l166 lab=S6}
C {lab_pin.sym} 1920 -260 2 0 {name=l167 lab=VSS}
C {lab_pin.sym} 1920 -230 2 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -500 0 0 {name=M43 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -500 0 0 {name=l169 lab=S6}
C {lab_pin.sym} 2120 -530 2 0 {name=l170 lab=VDD}
C {lab_pin.sym} 2120 -500 2 0 {name=l171 lab=VDD}
C {lab_pin.sym} 2120 -470 2 0 {name=l172 lab=S7B}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -500 0 0 {name=M44 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 -500 0 0 {name=l173 lab=CK}
C {lab_pin.sym} 2320 -530 2 0 {name=l174 lab=VDD}
C {lab_pin.sym} 2320 -500 2 0 {name=l175 lab=VDD}
C {lab_pin.sym} 2320 -470 2 0 {name=l176 lab=S7B}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -380 0 0 {name=M45 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -380 0 0 {name=l177 lab=S6}
C {lab_pin.sym} 2120 -410 2 0 {name=l178 lab=S7B}
C {lab_pin.sym} 2120 -380 2 0 {name=l179 lab=VSS}
C {lab_pin.sym} 2120 -350 2 0 {name=l180 lab=N7M}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -260 0 0 {name=M46 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -260 0 0 {name=l181 lab=CK}
C {lab_pin.sym} 2120 -290 2 0 {name=l182 lab=N7M}
C {lab_pin.sym} 2120 -260 2 0 {name=l183 lab=VSS}
C {lab_pin.sym} 2120 -230 2 0 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -380 0 0 {name=M47 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 -380 0 0 {name=l185 lab=S7B}
C {lab_pin.sym} 2320 -410 2 0 {name=l186 lab=VDD}
C {lab_pin.sym} 2320 -380 2 0 {name=l187 lab=VDD}
C {lab_pin.sym} 2320 -350 2 0 {name=l188 lab=S7}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -260 0 0 {name=M48 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 -260 0 0 {name=l189 lab=S7B}
C {lab_pin.sym} 2320 -290 2 0 {name=l190 lab=S7}
C {lab_pin.sym} 2320 -260 2 0 {name=l191 lab=VSS}
C {lab_pin.sym} 2320 -230 2 0 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -500 0 0 {name=M49 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -500 0 0 {name=l193 lab=S7}
C {lab_pin.sym} 2520 -530 2 0 {name=l194 lab=VDD}
C {lab_pin.sym} 2520 -500 2 0 {name=l195 lab=VDD}
C {lab_pin.sym} 2520 -470 2 0 {name=l196 lab=S8B}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -500 0 0 {name=M50 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 -500 0 0 {name=l197 lab=CK}
C {lab_pin.sym} 2720 -530 2 0 {name=l198 lab=VDD}
C {lab_pin.sym} 2720 -500 2 0 {name=l199 lab=VDD}
C {lab_pin.sym} 2720 -470 2 0 {name=l200 lab=S8B}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -380 0 0 {name=M51 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 -380 0 0 {name=l201 lab=S7}
C {lab_pin.sym} 2520 -410 2 0 {name=l202 lab=S8B}
C {lab_pin.sym} 2520 -380 2 0 {name=l203 lab=VSS}
C {lab_pin.sym} 2520 -350 2 0 {name=l204 lab=N8M}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -260 0 0 {name=M52 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 -260 0 0 {name=l205 lab=CK}
C {lab_pin.sym} 2520 -290 2 0 {name=l206 lab=N8M}
C {lab_pin.sym} 2520 -260 2 0 {name=l207 lab=VSS}
C {lab_pin.sym} 2520 -230 2 0 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -380 0 0 {name=M53 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 -380 0 0 {name=l209 lab=S8B}
C {lab_pin.sym} 2720 -410 2 0 {name=l210 lab=VDD}
C {lab_pin.sym} 2720 -380 2 0 {name=l211 lab=VDD}
C {lab_pin.sym} 2720 -350 2 0 {name=l212 lab=S8}
T {S8: tap 1, FAST sense} 2680 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -260 0 0 {name=M54 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 -260 0 0 {name=l213 lab=S8B}
C {lab_pin.sym} 2720 -290 2 0 {name=l214 lab=S8}
C {lab_pin.sym} 2720 -260 2 0 {name=l215 lab=VSS}
C {lab_pin.sym} 2720 -230 2 0 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -500 0 0 {name=M55 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 -500 0 0 {name=l217 lab=S8}
C {lab_pin.sym} 2920 -530 2 0 {name=l218 lab=VDD}
C {lab_pin.sym} 2920 -500 2 0 {name=l219 lab=VDD}
C {lab_pin.sym} 2920 -470 2 0 {name=l220 lab=S9B}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -500 0 0 {name=M56 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 -500 0 0 {name=l221 lab=CK}
C {lab_pin.sym} 3120 -530 2 0 {name=l222 lab=VDD}
C {lab_pin.sym} 3120 -500 2 0 {name=l223 lab=VDD}
C {lab_pin.sym} 3120 -470 2 0 {name=l224 lab=S9B}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -380 0 0 {name=M57 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 -380 0 0 {name=l225 lab=S8}
C {lab_pin.sym} 2920 -410 2 0 {name=l226 lab=S9B}
C {lab_pin.sym} 2920 -380 2 0 {name=l227 lab=VSS}
C {lab_pin.sym} 2920 -350 2 0 {name=l228 lab=N9M}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -260 0 0 {name=M58 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 -260 0 0 {name=l229 lab=CK}
C {lab_pin.sym} 2920 -290 2 0 {name=l230 lab=N9M}
C {lab_pin.sym} 2920 -260 2 0 {name=l231 lab=VSS}
C {lab_pin.sym} 2920 -230 2 0 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -380 0 0 {name=M59 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 -380 0 0 {name=l233 lab=S9B}
C {lab_pin.sym} 3120 -410 2 0 {name=l234 lab=VDD}
C {lab_pin.sym} 3120 -380 2 0 {name=l235 lab=VDD}
C {lab_pin.sym} 3120 -350 2 0 {name=l236 lab=S9}
T {tap 1 to tap 2 in long-L stages} 3080 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -260 0 0 {name=M60 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 -260 0 0 {name=l237 lab=S9B}
C {lab_pin.sym} 3120 -290 2 0 {name=l238 lab=S9}
C {lab_pin.sym} 3120 -260 2 0 {name=l239 lab=VSS}
C {lab_pin.sym} 3120 -230 2 0 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -500 0 0 {name=M61 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 -500 0 0 {name=l241 lab=S9}
C {lab_pin.sym} 3320 -530 2 0 {name=l242 lab=VDD}
C {lab_pin.sym} 3320 -500 2 0 {name=l243 lab=VDD}
C {lab_pin.sym} 3320 -470 2 0 {name=l244 lab=S10B}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -500 0 0 {name=M62 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 -500 0 0 {name=l245 lab=CK}
C {lab_pin.sym} 3520 -530 2 0 {name=l246 lab=VDD}
C {lab_pin.sym} 3520 -500 2 0 {name=l247 lab=VDD}
C {lab_pin.sym} 3520 -470 2 0 {name=l248 lab=S10B}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -380 0 0 {name=M63 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 -380 0 0 {name=l249 lab=S9}
C {lab_pin.sym} 3320 -410 2 0 {name=l250 lab=S10B}
C {lab_pin.sym} 3320 -380 2 0 {name=l251 lab=VSS}
C {lab_pin.sym} 3320 -350 2 0 {name=l252 lab=N10M}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -260 0 0 {name=M64 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 -260 0 0 {name=l253 lab=CK}
C {lab_pin.sym} 3320 -290 2 0 {name=l254 lab=N10M}
C {lab_pin.sym} 3320 -260 2 0 {name=l255 lab=VSS}
C {lab_pin.sym} 3320 -230 2 0 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -380 0 0 {name=M65 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 -380 0 0 {name=l257 lab=S10B}
C {lab_pin.sym} 3520 -410 2 0 {name=l258 lab=VDD}
C {lab_pin.sym} 3520 -380 2 0 {name=l259 lab=VDD}
C {lab_pin.sym} 3520 -350 2 0 {name=l260 lab=S10}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -260 0 0 {name=M66 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 -260 0 0 {name=l261 lab=S10B}
C {lab_pin.sym} 3520 -290 2 0 {name=l262 lab=S10}
C {lab_pin.sym} 3520 -260 2 0 {name=l263 lab=VSS}
C {lab_pin.sym} 3520 -230 2 0 {name=l264 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -500 0 0 {name=M67 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3680 -500 0 0 {name=l265 lab=S10}
C {lab_pin.sym} 3720 -530 2 0 {name=l266 lab=VDD}
C {lab_pin.sym} 3720 -500 2 0 {name=l267 lab=VDD}
C {lab_pin.sym} 3720 -470 2 0 {name=l268 lab=S11B}
T {S11B low: tap 2, ECO sense} 3680 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -500 0 0 {name=M68 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3880 -500 0 0 {name=l269 lab=CK}
C {lab_pin.sym} 3920 -530 2 0 {name=l270 lab=VDD}
C {lab_pin.sym} 3920 -500 2 0 {name=l271 lab=VDD}
C {lab_pin.sym} 3920 -470 2 0 {name=l272 lab=S11B}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -380 0 0 {name=M69 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 -380 0 0 {name=l273 lab=S10}
C {lab_pin.sym} 3720 -410 2 0 {name=l274 lab=S11B}
C {lab_pin.sym} 3720 -380 2 0 {name=l275 lab=VSS}
C {lab_pin.sym} 3720 -350 2 0 {name=l276 lab=N11M}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -260 0 0 {name=M70 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 -260 0 0 {name=l277 lab=CK}
C {lab_pin.sym} 3720 -290 2 0 {name=l278 lab=N11M}
C {lab_pin.sym} 3720 -260 2 0 {name=l279 lab=VSS}
C {lab_pin.sym} 3720 -230 2 0 {name=l280 lab=VSS}
T {read window: WLEN = CK and (WE or not S3); a write keeps the wordline for the whole clock} -300 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 0 0 0 {name=M71 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 0 0 0 {name=l281 lab=WEB}
C {lab_pin.sym} -280 -30 2 0 {name=l282 lab=VDD}
C {lab_pin.sym} -280 0 2 0 {name=l283 lab=VDD}
C {lab_pin.sym} -280 30 2 0 {name=l284 lab=WN1}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 0 0 0 {name=M72 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 0 0 0 {name=l285 lab=S3}
C {lab_pin.sym} -80 -30 2 0 {name=l286 lab=VDD}
C {lab_pin.sym} -80 0 2 0 {name=l287 lab=VDD}
C {lab_pin.sym} -80 30 2 0 {name=l288 lab=WN1}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 120 0 0 {name=M73 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 120 0 0 {name=l289 lab=WEB}
C {lab_pin.sym} -280 90 2 0 {name=l290 lab=WN1}
C {lab_pin.sym} -280 120 2 0 {name=l291 lab=VSS}
C {lab_pin.sym} -280 150 2 0 {name=l292 lab=WX1}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 240 0 0 {name=M74 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 240 0 0 {name=l293 lab=S3}
C {lab_pin.sym} -280 210 2 0 {name=l294 lab=WX1}
C {lab_pin.sym} -280 240 2 0 {name=l295 lab=VSS}
C {lab_pin.sym} -280 270 2 0 {name=l296 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M75 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=l297 lab=CK}
C {lab_pin.sym} 120 -30 2 0 {name=l298 lab=VDD}
C {lab_pin.sym} 120 0 2 0 {name=l299 lab=VDD}
C {lab_pin.sym} 120 30 2 0 {name=l300 lab=WLENB}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M76 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l301 lab=WN1}
C {lab_pin.sym} 320 -30 2 0 {name=l302 lab=VDD}
C {lab_pin.sym} 320 0 2 0 {name=l303 lab=VDD}
C {lab_pin.sym} 320 30 2 0 {name=l304 lab=WLENB}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 120 0 0 {name=M77 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 120 0 0 {name=l305 lab=CK}
C {lab_pin.sym} 120 90 2 0 {name=l306 lab=WLENB}
C {lab_pin.sym} 120 120 2 0 {name=l307 lab=VSS}
C {lab_pin.sym} 120 150 2 0 {name=l308 lab=WX2}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 240 0 0 {name=M78 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 240 0 0 {name=l309 lab=WN1}
C {lab_pin.sym} 120 210 2 0 {name=l310 lab=WX2}
C {lab_pin.sym} 120 240 2 0 {name=l311 lab=VSS}
C {lab_pin.sym} 120 270 2 0 {name=l312 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M79 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l313 lab=WLENB}
C {lab_pin.sym} 520 -30 2 0 {name=l314 lab=VDD}
C {lab_pin.sym} 520 0 2 0 {name=l315 lab=VDD}
C {lab_pin.sym} 520 30 2 0 {name=l316 lab=WLEN}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 120 0 0 {name=M80 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 120 0 0 {name=l317 lab=WLENB}
C {lab_pin.sym} 520 90 2 0 {name=l318 lab=WLEN}
C {lab_pin.sym} 520 120 2 0 {name=l319 lab=VSS}
C {lab_pin.sym} 520 150 2 0 {name=l320 lab=VSS}
T {write enable from S1, so precharge is off first} 800 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M81 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l321 lab=S1}
C {lab_pin.sym} 820 -30 2 0 {name=l322 lab=VDD}
C {lab_pin.sym} 820 0 2 0 {name=l323 lab=VDD}
C {lab_pin.sym} 820 30 2 0 {name=l324 lab=WENB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M82 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l325 lab=WE}
C {lab_pin.sym} 1020 -30 2 0 {name=l326 lab=VDD}
C {lab_pin.sym} 1020 0 2 0 {name=l327 lab=VDD}
C {lab_pin.sym} 1020 30 2 0 {name=l328 lab=WENB}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 120 0 0 {name=M83 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 120 0 0 {name=l329 lab=S1}
C {lab_pin.sym} 820 90 2 0 {name=l330 lab=WENB}
C {lab_pin.sym} 820 120 2 0 {name=l331 lab=VSS}
C {lab_pin.sym} 820 150 2 0 {name=l332 lab=WX3}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 240 0 0 {name=M84 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 240 0 0 {name=l333 lab=WE}
C {lab_pin.sym} 820 210 2 0 {name=l334 lab=WX3}
C {lab_pin.sym} 820 240 2 0 {name=l335 lab=VSS}
C {lab_pin.sym} 820 270 2 0 {name=l336 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M85 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l337 lab=WENB}
C {lab_pin.sym} 1220 -30 2 0 {name=l338 lab=VDD}
C {lab_pin.sym} 1220 0 2 0 {name=l339 lab=VDD}
C {lab_pin.sym} 1220 30 2 0 {name=l340 lab=WEN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 120 0 0 {name=M86 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 120 0 0 {name=l341 lab=WENB}
C {lab_pin.sym} 1220 90 2 0 {name=l342 lab=WEN}
C {lab_pin.sym} 1220 120 2 0 {name=l343 lab=VSS}
C {lab_pin.sym} 1220 150 2 0 {name=l344 lab=VSS}
T {sense enable: tap 1 (S8) for FAST, tap 2 (S11B) for ECO; none in a write} -300 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 500 0 0 {name=M87 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 500 0 0 {name=l345 lab=ECO}
C {lab_pin.sym} -280 470 2 0 {name=l346 lab=VDD}
C {lab_pin.sym} -280 500 2 0 {name=l347 lab=VDD}
C {lab_pin.sym} -280 530 2 0 {name=l348 lab=TAPG}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 500 0 0 {name=M88 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 500 0 0 {name=l349 lab=S11B}
C {lab_pin.sym} -80 470 2 0 {name=l350 lab=VDD}
C {lab_pin.sym} -80 500 2 0 {name=l351 lab=VDD}
C {lab_pin.sym} -80 530 2 0 {name=l352 lab=TAPG}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 620 0 0 {name=M89 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 620 0 0 {name=l353 lab=ECO}
C {lab_pin.sym} -280 590 2 0 {name=l354 lab=TAPG}
C {lab_pin.sym} -280 620 2 0 {name=l355 lab=VSS}
C {lab_pin.sym} -280 650 2 0 {name=l356 lab=WX4}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 740 0 0 {name=M90 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 740 0 0 {name=l357 lab=S11B}
C {lab_pin.sym} -280 710 2 0 {name=l358 lab=WX4}
C {lab_pin.sym} -280 740 2 0 {name=l359 lab=VSS}
C {lab_pin.sym} -280 770 2 0 {name=l360 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 500 0 0 {name=M91 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 500 0 0 {name=l361 lab=S8}
C {lab_pin.sym} 120 470 2 0 {name=l362 lab=VDD}
C {lab_pin.sym} 120 500 2 0 {name=l363 lab=VDD}
C {lab_pin.sym} 120 530 2 0 {name=l364 lab=SPB0}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=M92 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 500 0 0 {name=l365 lab=TAPG}
C {lab_pin.sym} 320 470 2 0 {name=l366 lab=VDD}
C {lab_pin.sym} 320 500 2 0 {name=l367 lab=VDD}
C {lab_pin.sym} 320 530 2 0 {name=l368 lab=SPB0}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 500 0 0 {name=M93 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 500 0 0 {name=l369 lab=WEB}
C {lab_pin.sym} 520 470 2 0 {name=l370 lab=VDD}
C {lab_pin.sym} 520 500 2 0 {name=l371 lab=VDD}
C {lab_pin.sym} 520 530 2 0 {name=l372 lab=SPB0}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 620 0 0 {name=M94 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 620 0 0 {name=l373 lab=S8}
C {lab_pin.sym} 120 590 2 0 {name=l374 lab=SPB0}
C {lab_pin.sym} 120 620 2 0 {name=l375 lab=VSS}
C {lab_pin.sym} 120 650 2 0 {name=l376 lab=WX5}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 740 0 0 {name=M95 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 740 0 0 {name=l377 lab=TAPG}
C {lab_pin.sym} 120 710 2 0 {name=l378 lab=WX5}
C {lab_pin.sym} 120 740 2 0 {name=l379 lab=VSS}
C {lab_pin.sym} 120 770 2 0 {name=l380 lab=WX6}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 860 0 0 {name=M96 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 860 0 0 {name=l381 lab=WEB}
C {lab_pin.sym} 120 830 2 0 {name=l382 lab=WX6}
C {lab_pin.sym} 120 860 2 0 {name=l383 lab=VSS}
C {lab_pin.sym} 120 890 2 0 {name=l384 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 500 0 0 {name=M97 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 500 0 0 {name=l385 lab=SPB0}
C {lab_pin.sym} 720 470 2 0 {name=l386 lab=VDD}
C {lab_pin.sym} 720 500 2 0 {name=l387 lab=VDD}
C {lab_pin.sym} 720 530 2 0 {name=l388 lab=SP}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 620 0 0 {name=M98 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 620 0 0 {name=l389 lab=SPB0}
C {lab_pin.sym} 720 590 2 0 {name=l390 lab=SP}
C {lab_pin.sym} 720 620 2 0 {name=l391 lab=VSS}
C {lab_pin.sym} 720 650 2 0 {name=l392 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=M99 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 500 0 0 {name=l393 lab=SP}
C {lab_pin.sym} 920 470 2 0 {name=l394 lab=VDD}
C {lab_pin.sym} 920 500 2 0 {name=l395 lab=VDD}
C {lab_pin.sym} 920 530 2 0 {name=l396 lab=SPB}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 620 0 0 {name=M100 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 620 0 0 {name=l397 lab=SP}
C {lab_pin.sym} 920 590 2 0 {name=l398 lab=SPB}
C {lab_pin.sym} 920 620 2 0 {name=l399 lab=VSS}
C {lab_pin.sym} 920 650 2 0 {name=l400 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 500 0 0 {name=M101 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 500 0 0 {name=l401 lab=SPB}
C {lab_pin.sym} 1120 470 2 0 {name=l402 lab=VDD}
C {lab_pin.sym} 1120 500 2 0 {name=l403 lab=VDD}
C {lab_pin.sym} 1120 530 2 0 {name=l404 lab=WX7}
T {SAE: falls with CKB at once when CLK falls} 1160 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 620 0 0 {name=M102 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 620 0 0 {name=l405 lab=CKB}
C {lab_pin.sym} 1120 590 2 0 {name=l406 lab=WX7}
C {lab_pin.sym} 1120 620 2 0 {name=l407 lab=VDD}
C {lab_pin.sym} 1120 650 2 0 {name=l408 lab=SAE}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 740 0 0 {name=M103 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 740 0 0 {name=l409 lab=SPB}
C {lab_pin.sym} 1120 710 2 0 {name=l410 lab=SAE}
C {lab_pin.sym} 1120 740 2 0 {name=l411 lab=VSS}
C {lab_pin.sym} 1120 770 2 0 {name=l412 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 740 0 0 {name=M104 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 740 0 0 {name=l413 lab=CKB}
C {lab_pin.sym} 1320 710 2 0 {name=l414 lab=SAE}
C {lab_pin.sym} 1320 740 2 0 {name=l415 lab=VSS}
C {lab_pin.sym} 1320 770 2 0 {name=l416 lab=VSS}
T {transfer window: from S5 until SP, one gate before SAE rises} -300 960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 1060 0 0 {name=M105 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 1060 0 0 {name=l417 lab=S5}
C {lab_pin.sym} -280 1030 2 0 {name=l418 lab=VDD}
C {lab_pin.sym} -280 1060 2 0 {name=l419 lab=VDD}
C {lab_pin.sym} -280 1090 2 0 {name=l420 lab=XN}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1060 0 0 {name=M106 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 1060 0 0 {name=l421 lab=WEB}
C {lab_pin.sym} -80 1030 2 0 {name=l422 lab=VDD}
C {lab_pin.sym} -80 1060 2 0 {name=l423 lab=VDD}
C {lab_pin.sym} -80 1090 2 0 {name=l424 lab=XN}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1180 0 0 {name=M107 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 1180 0 0 {name=l425 lab=S5}
C {lab_pin.sym} -280 1150 2 0 {name=l426 lab=XN}
C {lab_pin.sym} -280 1180 2 0 {name=l427 lab=VSS}
C {lab_pin.sym} -280 1210 2 0 {name=l428 lab=WX8}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1300 0 0 {name=M108 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 1300 0 0 {name=l429 lab=WEB}
C {lab_pin.sym} -280 1270 2 0 {name=l430 lab=WX8}
C {lab_pin.sym} -280 1300 2 0 {name=l431 lab=VSS}
C {lab_pin.sym} -280 1330 2 0 {name=l432 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1060 0 0 {name=M109 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1060 0 0 {name=l433 lab=XN}
C {lab_pin.sym} 120 1030 2 0 {name=l434 lab=VDD}
C {lab_pin.sym} 120 1060 2 0 {name=l435 lab=VDD}
C {lab_pin.sym} 120 1090 2 0 {name=l436 lab=WX9}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1180 0 0 {name=M110 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1180 0 0 {name=l437 lab=SP}
C {lab_pin.sym} 120 1150 2 0 {name=l438 lab=WX9}
C {lab_pin.sym} 120 1180 2 0 {name=l439 lab=VDD}
C {lab_pin.sym} 120 1210 2 0 {name=l440 lab=XFER}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1300 0 0 {name=M111 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1300 0 0 {name=l441 lab=XN}
C {lab_pin.sym} 320 1270 2 0 {name=l442 lab=XFER}
C {lab_pin.sym} 320 1300 2 0 {name=l443 lab=VSS}
C {lab_pin.sym} 320 1330 2 0 {name=l444 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1300 0 0 {name=M112 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1300 0 0 {name=l445 lab=SP}
C {lab_pin.sym} 520 1270 2 0 {name=l446 lab=XFER}
C {lab_pin.sym} 520 1300 2 0 {name=l447 lab=VSS}
C {lab_pin.sym} 520 1330 2 0 {name=l448 lab=VSS}
T {reset: RST rises only once SAE is low} 800 960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1060 0 0 {name=M113 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1060 0 0 {name=l449 lab=CK}
C {lab_pin.sym} 820 1030 2 0 {name=l450 lab=VDD}
C {lab_pin.sym} 820 1060 2 0 {name=l451 lab=VDD}
C {lab_pin.sym} 820 1090 2 0 {name=l452 lab=WX10}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1180 0 0 {name=M114 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1180 0 0 {name=l453 lab=SAE}
C {lab_pin.sym} 820 1150 2 0 {name=l454 lab=WX10}
C {lab_pin.sym} 820 1180 2 0 {name=l455 lab=VDD}
C {lab_pin.sym} 820 1210 2 0 {name=l456 lab=RST}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1300 0 0 {name=M115 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1300 0 0 {name=l457 lab=CK}
C {lab_pin.sym} 1020 1270 2 0 {name=l458 lab=RST}
C {lab_pin.sym} 1020 1300 2 0 {name=l459 lab=VSS}
C {lab_pin.sym} 1020 1330 2 0 {name=l460 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=M116 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1300 0 0 {name=l461 lab=SAE}
C {lab_pin.sym} 1220 1270 2 0 {name=l462 lab=RST}
C {lab_pin.sym} 1220 1300 2 0 {name=l463 lab=VSS}
C {lab_pin.sym} 1220 1330 2 0 {name=l464 lab=VSS}
T {precharge: PCHB falls only once CK, WLEN and WEN are all low} 1600 960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1060 0 0 {name=M117 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1060 0 0 {name=l465 lab=CK}
C {lab_pin.sym} 1620 1030 2 0 {name=l466 lab=VDD}
C {lab_pin.sym} 1620 1060 2 0 {name=l467 lab=VDD}
C {lab_pin.sym} 1620 1090 2 0 {name=l468 lab=WX11}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1180 0 0 {name=M118 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1180 0 0 {name=l469 lab=WLEN}
C {lab_pin.sym} 1620 1150 2 0 {name=l470 lab=WX11}
C {lab_pin.sym} 1620 1180 2 0 {name=l471 lab=VDD}
C {lab_pin.sym} 1620 1210 2 0 {name=l472 lab=WX12}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1300 0 0 {name=M119 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1300 0 0 {name=l473 lab=WEN}
C {lab_pin.sym} 1620 1270 2 0 {name=l474 lab=WX12}
C {lab_pin.sym} 1620 1300 2 0 {name=l475 lab=VDD}
C {lab_pin.sym} 1620 1330 2 0 {name=l476 lab=PN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1420 0 0 {name=M120 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1420 0 0 {name=l477 lab=CK}
C {lab_pin.sym} 1820 1390 2 0 {name=l478 lab=PN}
C {lab_pin.sym} 1820 1420 2 0 {name=l479 lab=VSS}
C {lab_pin.sym} 1820 1450 2 0 {name=l480 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1420 0 0 {name=M121 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1420 0 0 {name=l481 lab=WLEN}
C {lab_pin.sym} 2020 1390 2 0 {name=l482 lab=PN}
C {lab_pin.sym} 2020 1420 2 0 {name=l483 lab=VSS}
C {lab_pin.sym} 2020 1450 2 0 {name=l484 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1420 0 0 {name=M122 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1420 0 0 {name=l485 lab=WEN}
C {lab_pin.sym} 2220 1390 2 0 {name=l486 lab=PN}
C {lab_pin.sym} 2220 1420 2 0 {name=l487 lab=VSS}
C {lab_pin.sym} 2220 1450 2 0 {name=l488 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1060 0 0 {name=M123 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 1060 0 0 {name=l489 lab=PN}
C {lab_pin.sym} 2420 1030 2 0 {name=l490 lab=VDD}
C {lab_pin.sym} 2420 1060 2 0 {name=l491 lab=VDD}
C {lab_pin.sym} 2420 1090 2 0 {name=l492 lab=PCHB}
T {PCHB driver: four columns of precharge gates} 2460 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1180 0 0 {name=M124 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 1180 0 0 {name=l493 lab=PN}
C {lab_pin.sym} 2420 1150 2 0 {name=l494 lab=PCHB}
C {lab_pin.sym} 2420 1180 2 0 {name=l495 lab=VSS}
C {lab_pin.sym} 2420 1210 2 0 {name=l496 lab=VSS}
T {wire loads of the control lines, estimates} 2800 960 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2800 1100 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2800 1070 0 0 {name=l497 lab=PCHB}
C {lab_pin.sym} 2800 1130 0 0 {name=l498 lab=VSS}
T {PCHB across four columns, 30 um} 2840 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 1100 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 3000 1070 0 0 {name=l499 lab=SAE}
C {lab_pin.sym} 3000 1130 0 0 {name=l500 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3200 1100 0 0 {name=C3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 3200 1070 0 0 {name=l501 lab=XFER}
C {lab_pin.sym} 3200 1130 0 0 {name=l502 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3400 1100 0 0 {name=C4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 3400 1070 0 0 {name=l503 lab=RST}
C {lab_pin.sym} 3400 1130 0 0 {name=l504 lab=VSS}
