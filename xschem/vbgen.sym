v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 7 -80 -20 -60 -20 {}
L 7 60 -40 80 -40 {}
L 7 60 0 80 0 {}
L 7 0 -80 0 -60 {}
L 7 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ECO dir=in pinnumber=1}
B 5 77.5 -42.5 82.5 -37.5 {name=VB dir=out pinnumber=2}
B 5 77.5 -2.5 82.5 2.5 {name=VTAP dir=out pinnumber=3}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDDB dir=inout pinnumber=4}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout pinnumber=5}
T {ECO} -55 -26 0 0 0.2 0.2 {}
T {VB} 55 -46 0 1 0.2 0.2 {}
T {VTAP} 55 -6 0 1 0.2 0.2 {}
T {VDDB} 4 -56 0 0 0.2 0.2 {}
T {VSS} 4 40 0 0 0.2 0.2 {}
T {@symname} -50 20 0 0 0.2 0.2 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
