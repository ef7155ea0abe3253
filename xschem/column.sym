v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -380 80 -380 {}
L 4 80 -380 80 380 {}
L 4 80 380 -80 380 {}
L 4 -80 380 -80 -380 {}
L 7 -30 -400 -30 -380 {}
L 7 30 -400 30 -380 {}
B 5 -32.5 -402.5 -27.5 -397.5 {name=BL dir=inout pinnumber=1}
B 5 27.5 -402.5 32.5 -397.5 {name=BLB dir=inout pinnumber=2}
T {BL} -34 -376 0 0 0.2 0.2 {}
T {BLB} 26 -376 0 0 0.2 0.2 {}
L 7 -100 -320 -80 -320 {}
L 7 -100 -280 -80 -280 {}
L 7 -100 -240 -80 -240 {}
L 7 -100 -200 -80 -200 {}
L 7 -100 -160 -80 -160 {}
L 7 -100 -120 -80 -120 {}
L 7 -100 -80 -80 -80 {}
L 7 -100 -40 -80 -40 {}
L 7 -100 0 -80 0 {}
L 7 -100 40 -80 40 {}
L 7 -100 80 -80 80 {}
L 7 -100 120 -80 120 {}
L 7 -100 160 -80 160 {}
L 7 -100 200 -80 200 {}
L 7 -100 240 -80 240 {}
L 7 -100 280 -80 280 {}
B 5 -102.5 -322.5 -97.5 -317.5 {name=WL0 dir=in pinnumber=3}
B 5 -102.5 -282.5 -97.5 -277.5 {name=WL1 dir=in pinnumber=4}
B 5 -102.5 -242.5 -97.5 -237.5 {name=WL2 dir=in pinnumber=5}
B 5 -102.5 -202.5 -97.5 -197.5 {name=WL3 dir=in pinnumber=6}
B 5 -102.5 -162.5 -97.5 -157.5 {name=WL4 dir=in pinnumber=7}
B 5 -102.5 -122.5 -97.5 -117.5 {name=WL5 dir=in pinnumber=8}
B 5 -102.5 -82.5 -97.5 -77.5 {name=WL6 dir=in pinnumber=9}
B 5 -102.5 -42.5 -97.5 -37.5 {name=WL7 dir=in pinnumber=10}
B 5 -102.5 -2.5 -97.5 2.5 {name=WL8 dir=in pinnumber=11}
B 5 -102.5 37.5 -97.5 42.5 {name=WL9 dir=in pinnumber=12}
B 5 -102.5 77.5 -97.5 82.5 {name=WL10 dir=in pinnumber=13}
B 5 -102.5 117.5 -97.5 122.5 {name=WL11 dir=in pinnumber=14}
B 5 -102.5 157.5 -97.5 162.5 {name=WL12 dir=in pinnumber=15}
B 5 -102.5 197.5 -97.5 202.5 {name=WL13 dir=in pinnumber=16}
B 5 -102.5 237.5 -97.5 242.5 {name=WL14 dir=in pinnumber=17}
B 5 -102.5 277.5 -97.5 282.5 {name=WL15 dir=in pinnumber=18}
T {WL0} -75 -326 0 0 0.2 0.2 {}
T {WL1} -75 -286 0 0 0.2 0.2 {}
T {WL2} -75 -246 0 0 0.2 0.2 {}
T {WL3} -75 -206 0 0 0.2 0.2 {}
T {WL4} -75 -166 0 0 0.2 0.2 {}
T {WL5} -75 -126 0 0 0.2 0.2 {}
T {WL6} -75 -86 0 0 0.2 0.2 {}
T {WL7} -75 -46 0 0 0.2 0.2 {}
T {WL8} -75 -6 0 0 0.2 0.2 {}
T {WL9} -75 34 0 0 0.2 0.2 {}
T {WL10} -75 74 0 0 0.2 0.2 {}
T {WL11} -75 114 0 0 0.2 0.2 {}
T {WL12} -75 154 0 0 0.2 0.2 {}
T {WL13} -75 194 0 0 0.2 0.2 {}
T {WL14} -75 234 0 0 0.2 0.2 {}
T {WL15} -75 274 0 0 0.2 0.2 {}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=PCHB dir=in pinnumber=19}
T {PCHB} 75 -6 0 1 0.2 0.2 {}
L 7 0 -400 0 -380 {}
L 7 0 380 0 400 {}
B 5 -2.5 -402.5 2.5 -397.5 {name=VDD dir=inout pinnumber=20}
B 5 -2.5 397.5 2.5 402.5 {name=VSS dir=inout pinnumber=21}
T {VDD} 4 -360 0 0 0.2 0.2 {}
T {VSS} 4 356 0 0 0.2 0.2 {}
T {@symname} -40 200 0 0 0.2 0.2 {}
T {@name} 85 -400 0 0 0.2 0.2 {}
