v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -340 100 -340 {}
L 4 100 -340 100 340 {}
L 4 100 340 -100 340 {}
L 4 -100 340 -100 -340 {}
L 7 -120 -300 -100 -300 {}
L 7 -120 -260 -100 -260 {}
L 7 -120 -220 -100 -220 {}
L 7 -120 -180 -100 -180 {}
L 7 -120 -140 -100 -140 {}
L 7 -120 -100 -100 -100 {}
L 7 -120 -60 -100 -60 {}
L 7 -120 -20 -100 -20 {}
L 7 -120 20 -100 20 {}
L 7 -120 60 -100 60 {}
L 7 -120 100 -100 100 {}
L 7 -120 140 -100 140 {}
L 7 -120 180 -100 180 {}
L 7 -120 220 -100 220 {}
L 7 -120 260 -100 260 {}
L 7 -120 300 -100 300 {}
L 7 100 -80 120 -80 {}
L 7 100 -40 120 -40 {}
L 7 100 40 120 40 {}
L 7 100 80 120 80 {}
L 7 0 -360 0 -340 {}
L 7 0 340 0 360 {}
B 5 -122.5 -302.5 -117.5 -297.5 {name=BL0 dir=inout pinnumber=1}
B 5 -122.5 -262.5 -117.5 -257.5 {name=BLB0 dir=inout pinnumber=2}
B 5 -122.5 -222.5 -117.5 -217.5 {name=BL1 dir=inout pinnumber=3}
B 5 -122.5 -182.5 -117.5 -177.5 {name=BLB1 dir=inout pinnumber=4}
B 5 -122.5 -142.5 -117.5 -137.5 {name=BL2 dir=inout pinnumber=5}
B 5 -122.5 -102.5 -117.5 -97.5 {name=BLB2 dir=inout pinnumber=6}
B 5 -122.5 -62.5 -117.5 -57.5 {name=BL3 dir=inout pinnumber=7}
B 5 -122.5 -22.5 -117.5 -17.5 {name=BLB3 dir=inout pinnumber=8}
B 5 -122.5 17.5 -117.5 22.5 {name=RSELB0 dir=in pinnumber=9}
B 5 -122.5 57.5 -117.5 62.5 {name=RSELB1 dir=in pinnumber=10}
B 5 -122.5 97.5 -117.5 102.5 {name=RSELB2 dir=in pinnumber=11}
B 5 -122.5 137.5 -117.5 142.5 {name=RSELB3 dir=in pinnumber=12}
B 5 -122.5 177.5 -117.5 182.5 {name=WSEL0 dir=in pinnumber=13}
B 5 -122.5 217.5 -117.5 222.5 {name=WSEL1 dir=in pinnumber=14}
B 5 -122.5 257.5 -117.5 262.5 {name=WSEL2 dir=in pinnumber=15}
B 5 -122.5 297.5 -117.5 302.5 {name=WSEL3 dir=in pinnumber=16}
B 5 117.5 -82.5 122.5 -77.5 {name=RDL dir=inout pinnumber=17}
B 5 117.5 -42.5 122.5 -37.5 {name=RDLB dir=inout pinnumber=18}
B 5 117.5 37.5 122.5 42.5 {name=WDL dir=inout pinnumber=19}
B 5 117.5 77.5 122.5 82.5 {name=WDLB dir=inout pinnumber=20}
B 5 -2.5 -362.5 2.5 -357.5 {name=VDD dir=inout pinnumber=21}
B 5 -2.5 357.5 2.5 362.5 {name=VSS dir=inout pinnumber=22}
T {BL0} -95 -306 0 0 0.2 0.2 {}
T {BLB0} -95 -266 0 0 0.2 0.2 {}
T {BL1} -95 -226 0 0 0.2 0.2 {}
T {BLB1} -95 -186 0 0 0.2 0.2 {}
T {BL2} -95 -146 0 0 0.2 0.2 {}
T {BLB2} -95 -106 0 0 0.2 0.2 {}
T {BL3} -95 -66 0 0 0.2 0.2 {}
T {BLB3} -95 -26 0 0 0.2 0.2 {}
T {RSELB0} -95 14 0 0 0.2 0.2 {}
T {RSELB1} -95 54 0 0 0.2 0.2 {}
T {RSELB2} -95 94 0 0 0.2 0.2 {}
T {RSELB3} -95 134 0 0 0.2 0.2 {}
T {WSEL0} -95 174 0 0 0.2 0.2 {}
T {WSEL1} -95 214 0 0 0.2 0.2 {}
T {WSEL2} -95 254 0 0 0.2 0.2 {}
T {WSEL3} -95 294 0 0 0.2 0.2 {}
T {RDL} 95 -86 0 1 0.2 0.2 {}
T {RDLB} 95 -46 0 1 0.2 0.2 {}
T {WDL} 95 34 0 1 0.2 0.2 {}
T {WDLB} 95 74 0 1 0.2 0.2 {}
T {VDD} 4 -336 0 0 0.2 0.2 {}
T {VSS} 4 316 0 0 0.2 0.2 {}
T {@symname} 10 140 0 0 0.2 0.2 {}
T {@name} 105 -360 0 0 0.2 0.2 {}
