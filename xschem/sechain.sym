v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
L 7 -100 -80 -80 -80 {}
L 7 -100 -40 -80 -40 {}
L 7 -100 0 -80 0 {}
L 7 80 -100 100 -100 {}
L 7 80 -60 100 -60 {}
L 7 80 -20 100 -20 {}
L 7 80 20 100 20 {}
L 7 80 60 100 60 {}
L 7 80 100 100 100 {}
L 7 0 -160 0 -140 {}
L 7 0 140 0 160 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=CLK dir=in pinnumber=1}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ECO dir=in pinnumber=2}
B 5 -102.5 -2.5 -97.5 2.5 {name=WE dir=in pinnumber=3}
B 5 97.5 -102.5 102.5 -97.5 {name=PCHB dir=out pinnumber=4}
B 5 97.5 -62.5 102.5 -57.5 {name=RST dir=out pinnumber=5}
B 5 97.5 -22.5 102.5 -17.5 {name=XFER dir=out pinnumber=6}
B 5 97.5 17.5 102.5 22.5 {name=SAE dir=out pinnumber=7}
B 5 97.5 57.5 102.5 62.5 {name=WLEN dir=out pinnumber=8}
B 5 97.5 97.5 102.5 102.5 {name=WEN dir=out pinnumber=9}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout pinnumber=10}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout pinnumber=11}
T {CLK} -75 -86 0 0 0.2 0.2 {}
T {ECO} -75 -46 0 0 0.2 0.2 {}
T {WE} -75 -6 0 0 0.2 0.2 {}
T {PCHB} 75 -106 0 1 0.2 0.2 {}
T {RST} 75 -66 0 1 0.2 0.2 {}
T {XFER} 75 -26 0 1 0.2 0.2 {}
T {SAE} 75 14 0 1 0.2 0.2 {}
T {WLEN} 75 54 0 1 0.2 0.2 {}
T {WEN} 75 94 0 1 0.2 0.2 {}
T {VDD} 4 -136 0 0 0.2 0.2 {}
T {VSS} 4 120 0 0 0.2 0.2 {}
T {@symname} -70 60 0 0 0.2 0.2 {}
T {@name} 85 -160 0 0 0.2 0.2 {}
