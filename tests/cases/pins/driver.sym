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
L 7 -80 -40 -60 -40 {}
L 7 60 -40 80 -40 {}
L 7 60 0 80 0 {}
L 7 0 -80 0 -60 {}
L 7 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=IN dir=in pinnumber=1}
B 5 77.5 -42.5 82.5 -37.5 {name=OUT dir=out pinnumber=2}
B 5 77.5 -2.5 82.5 2.5 {name=BUS dir=inout pinnumber=3}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout pinnumber=4}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout pinnumber=5}
T {IN} -55 -46 0 0 0.2 0.2 {}
T {OUT} 55 -46 0 1 0.2 0.2 {}
T {BUS} 55 -6 0 1 0.2 0.2 {}
T {VDD} 4 -56 0 0 0.2 0.2 {}
T {VSS} 4 40 0 0 0.2 0.2 {}
T {@symname} -50 20 0 0 0.2 0.2 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
