v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 7 -100 -40 -80 -40 {}
L 7 -100 0 -80 0 {}
L 7 -100 40 -80 40 {}
L 7 80 -40 100 -40 {}
L 7 80 0 100 0 {}
L 7 0 -100 0 -80 {}
L 7 0 80 0 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=SN dir=inout pinnumber=1}
B 5 -102.5 -2.5 -97.5 2.5 {name=SNB dir=inout pinnumber=2}
B 5 -102.5 37.5 -97.5 42.5 {name=SAE dir=in pinnumber=3}
B 5 97.5 -42.5 102.5 -37.5 {name=Q dir=out pinnumber=4}
B 5 97.5 -2.5 102.5 2.5 {name=QB dir=out pinnumber=5}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout pinnumber=6}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout pinnumber=7}
T {SN} -75 -46 0 0 0.2 0.2 {}
T {SNB} -75 -6 0 0 0.2 0.2 {}
T {SAE} -75 34 0 0 0.2 0.2 {}
T {Q} 75 -46 0 1 0.2 0.2 {}
T {QB} 75 -6 0 1 0.2 0.2 {}
T {VDD} 4 -76 0 0 0.2 0.2 {}
T {VSS} 4 60 0 0 0.2 0.2 {}
T {@symname} 10 30 0 0 0.2 0.2 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
