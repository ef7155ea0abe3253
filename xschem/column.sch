v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=BL}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=BLB}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=WL0}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=WL1}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=WL2}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=WL3}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=WL4}
C {ipin.sym} -600 -190 0 0 {name=p8 lab=WL5}
C {ipin.sym} -600 -160 0 0 {name=p9 lab=WL6}
C {ipin.sym} -600 -130 0 0 {name=p10 lab=WL7}
C {ipin.sym} -600 -100 0 0 {name=p11 lab=WL8}
C {ipin.sym} -600 -70 0 0 {name=p12 lab=WL9}
C {ipin.sym} -600 -40 0 0 {name=p13 lab=WL10}
C {ipin.sym} -600 -10 0 0 {name=p14 lab=WL11}
C {ipin.sym} -600 20 0 0 {name=p15 lab=WL12}
C {ipin.sym} -600 50 0 0 {name=p16 lab=WL13}
C {ipin.sym} -600 80 0 0 {name=p17 lab=WL14}
C {ipin.sym} -600 110 0 0 {name=p18 lab=WL15}
C {ipin.sym} -600 140 0 0 {name=p19 lab=PCHB}
C {iopin.sym} -600 170 0 0 {name=p20 lab=VDD}
C {iopin.sym} -600 200 0 0 {name=p21 lab=VSS}
T {precharge and equalize, PCHB low} 0 -680 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=M1 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -600 0 0 {name=l1 lab=PCHB}
C {lab_pin.sym} 20 -630 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -600 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -570 0 0 {name=l4 lab=BL}
T {precharge: a written line back within 25 mV in 2 ns of CLK low, ss_cold} 50 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=M2 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -600 0 0 {name=l5 lab=PCHB}
C {lab_pin.sym} 320 -630 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 320 -600 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 320 -570 0 0 {name=l8 lab=BLB}
T {precharge, as M1} 350 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -600 0 0 {name=l9 lab=PCHB}
C {lab_pin.sym} 620 -630 0 0 {name=l10 lab=BL}
C {lab_pin.sym} 620 -600 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 620 -570 0 0 {name=l12 lab=BLB}
T {equalizer: the pair within 1 mV of each other after a write} 650 -590 0 0 0.2 0.2 {}
T {bit line wire, Metal2, estimate: (128 x 1.10 um + 20 um periphery) x 0.35 fF/um = 56 fF} 0 -520 0 0 0.2 0.2 {}
T {1.10 um: two contacted poly pitches of a thin cell; 0.35 fF/um: kit's Magic rules, lines 0.3 um apart} 0 -495 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 -420 0 0 {name=C1 model=cparasitic C=56f spiceprefix=X}
C {lab_pin.sym} 0 -450 0 0 {name=l13 lab=BL}
C {lab_pin.sym} 0 -390 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 -420 0 0 {name=C2 model=cparasitic C=56f spiceprefix=X}
C {lab_pin.sym} 300 -450 0 0 {name=l15 lab=BLB}
C {lab_pin.sym} 300 -390 0 0 {name=l16 lab=VSS}
T {the other 112 rows, off; their cells hold 0 on BL} 600 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -420 0 0 {name=M4 l=0.13u w=0.30u ng=1 m=112 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -420 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 620 -450 0 0 {name=l18 lab=BL}
C {lab_pin.sym} 620 -420 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 620 -390 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -420 0 0 {name=M5 l=0.13u w=0.30u ng=1 m=112 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -420 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 920 -450 0 0 {name=l22 lab=BLB}
C {lab_pin.sym} 920 -420 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 920 -390 0 0 {name=l24 lab=VDD}
C {bitcell.sym} 0 -200 0 0 {name=x0}
C {lab_pin.sym} -80 -240 0 0 {name=l25 lab=BL}
C {lab_pin.sym} 80 -240 0 0 {name=l26 lab=BLB}
C {lab_pin.sym} -80 -200 0 0 {name=l27 lab=WL0}
C {lab_pin.sym} 0 -280 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 0 -120 0 0 {name=l29 lab=VSS}
C {bitcell.sym} 300 -200 0 0 {name=x1}
C {lab_pin.sym} 220 -240 0 0 {name=l30 lab=BL}
C {lab_pin.sym} 380 -240 0 0 {name=l31 lab=BLB}
C {lab_pin.sym} 220 -200 0 0 {name=l32 lab=WL1}
C {lab_pin.sym} 300 -280 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 300 -120 0 0 {name=l34 lab=VSS}
C {bitcell.sym} 600 -200 0 0 {name=x2}
C {lab_pin.sym} 520 -240 0 0 {name=l35 lab=BL}
C {lab_pin.sym} 680 -240 0 0 {name=l36 lab=BLB}
C {lab_pin.sym} 520 -200 0 0 {name=l37 lab=WL2}
C {lab_pin.sym} 600 -280 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 600 -120 0 0 {name=l39 lab=VSS}
C {bitcell.sym} 900 -200 0 0 {name=x3}
C {lab_pin.sym} 820 -240 0 0 {name=l40 lab=BL}
C {lab_pin.sym} 980 -240 0 0 {name=l41 lab=BLB}
C {lab_pin.sym} 820 -200 0 0 {name=l42 lab=WL3}
C {lab_pin.sym} 900 -280 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 900 -120 0 0 {name=l44 lab=VSS}
C {bitcell.sym} 0 50 0 0 {name=x4}
C {lab_pin.sym} -80 10 0 0 {name=l45 lab=BL}
C {lab_pin.sym} 80 10 0 0 {name=l46 lab=BLB}
C {lab_pin.sym} -80 50 0 0 {name=l47 lab=WL4}
C {lab_pin.sym} 0 -30 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 0 130 0 0 {name=l49 lab=VSS}
C {bitcell.sym} 300 50 0 0 {name=x5}
C {lab_pin.sym} 220 10 0 0 {name=l50 lab=BL}
C {lab_pin.sym} 380 10 0 0 {name=l51 lab=BLB}
C {lab_pin.sym} 220 50 0 0 {name=l52 lab=WL5}
C {lab_pin.sym} 300 -30 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 300 130 0 0 {name=l54 lab=VSS}
C {bitcell.sym} 600 50 0 0 {name=x6}
C {lab_pin.sym} 520 10 0 0 {name=l55 lab=BL}
C {lab_pin.sym} 680 10 0 0 {name=l56 lab=BLB}
C {lab_pin.sym} 520 50 0 0 {name=l57 lab=WL6}
C {lab_pin.sym} 600 -30 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 600 130 0 0 {name=l59 lab=VSS}
C {bitcell.sym} 900 50 0 0 {name=x7}
C {lab_pin.sym} 820 10 0 0 {name=l60 lab=BL}
C {lab_pin.sym} 980 10 0 0 {name=l61 lab=BLB}
C {lab_pin.sym} 820 50 0 0 {name=l62 lab=WL7}
C {lab_pin.sym} 900 -30 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 900 130 0 0 {name=l64 lab=VSS}
C {bitcell.sym} 0 300 0 0 {name=x8}
C {lab_pin.sym} -80 260 0 0 {name=l65 lab=BL}
C {lab_pin.sym} 80 260 0 0 {name=l66 lab=BLB}
C {lab_pin.sym} -80 300 0 0 {name=l67 lab=WL8}
C {lab_pin.sym} 0 220 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 0 380 0 0 {name=l69 lab=VSS}
C {bitcell.sym} 300 300 0 0 {name=x9}
C {lab_pin.sym} 220 260 0 0 {name=l70 lab=BL}
C {lab_pin.sym} 380 260 0 0 {name=l71 lab=BLB}
C {lab_pin.sym} 220 300 0 0 {name=l72 lab=WL9}
C {lab_pin.sym} 300 220 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 300 380 0 0 {name=l74 lab=VSS}
C {bitcell.sym} 600 300 0 0 {name=x10}
C {lab_pin.sym} 520 260 0 0 {name=l75 lab=BL}
C {lab_pin.sym} 680 260 0 0 {name=l76 lab=BLB}
C {lab_pin.sym} 520 300 0 0 {name=l77 lab=WL10}
C {lab_pin.sym} 600 220 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 600 380 0 0 {name=l79 lab=VSS}
C {bitcell.sym} 900 300 0 0 {name=x11}
C {lab_pin.sym} 820 260 0 0 {name=l80 lab=BL}
C {lab_pin.sym} 980 260 0 0 {name=l81 lab=BLB}
C {lab_pin.sym} 820 300 0 0 {name=l82 lab=WL11}
C {lab_pin.sym} 900 220 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 900 380 0 0 {name=l84 lab=VSS}
C {bitcell.sym} 0 550 0 0 {name=x12}
C {lab_pin.sym} -80 510 0 0 {name=l85 lab=BL}
C {lab_pin.sym} 80 510 0 0 {name=l86 lab=BLB}
C {lab_pin.sym} -80 550 0 0 {name=l87 lab=WL12}
C {lab_pin.sym} 0 470 0 0 {name=l88 lab=VDD}
C {lab_pin.sym} 0 630 0 0 {name=l89 lab=VSS}
C {bitcell.sym} 300 550 0 0 {name=x13}
C {lab_pin.sym} 220 510 0 0 {name=l90 lab=BL}
C {lab_pin.sym} 380 510 0 0 {name=l91 lab=BLB}
C {lab_pin.sym} 220 550 0 0 {name=l92 lab=WL13}
C {lab_pin.sym} 300 470 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 300 630 0 0 {name=l94 lab=VSS}
C {bitcell.sym} 600 550 0 0 {name=x14}
C {lab_pin.sym} 520 510 0 0 {name=l95 lab=BL}
C {lab_pin.sym} 680 510 0 0 {name=l96 lab=BLB}
C {lab_pin.sym} 520 550 0 0 {name=l97 lab=WL14}
C {lab_pin.sym} 600 470 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} 600 630 0 0 {name=l99 lab=VSS}
C {bitcell.sym} 900 550 0 0 {name=x15}
C {lab_pin.sym} 820 510 0 0 {name=l100 lab=BL}
C {lab_pin.sym} 980 510 0 0 {name=l101 lab=BLB}
C {lab_pin.sym} 820 550 0 0 {name=l102 lab=WL15}
C {lab_pin.sym} 900 470 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 900 630 0 0 {name=l104 lab=VSS}
