v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 7 -100 -80 -80 -80 {}
L 7 -100 -40 -80 -40 {}
L 7 -100 0 -80 0 {}
L 7 80 -80 100 -80 {}
L 7 80 -40 100 -40 {}
L 7 -100 40 -80 40 {}
L 7 -100 80 -80 80 {}
L 7 0 -140 0 -120 {}
L 7 0 120 0 140 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=RDL dir=inout pinnumber=1}
B 5 -102.5 -42.5 -97.5 -37.5 {name=RDLB dir=inout pinnumber=2}
B 5 -102.5 -2.5 -97.5 2.5 {name=VB dir=in pinnumber=3}
B 5 97.5 -82.5 102.5 -77.5 {name=SN dir=inout pinnumber=4}
B 5 97.5 -42.5 102.5 -37.5 {name=SNB dir=inout pinnumber=5}
B 5 -102.5 37.5 -97.5 42.5 {name=RST dir=in pinnumber=6}
B 5 -102.5 77.5 -97.5 82.5 {name=XFER dir=in pinnumber=7}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout pinnumber=8}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout pinnumber=9}
T {RDL} -75 -86 0 0 0.2 0.2 {}
T {RDLB} -75 -46 0 0 0.2 0.2 {}
T {VB} -75 -6 0 0 0.2 0.2 {}
T {SN} 75 -86 0 1 0.2 0.2 {}
T {SNB} 75 -46 0 1 0.2 0.2 {}
T {RST} -75 34 0 0 0.2 0.2 {}
T {XFER} -75 74 0 0 0.2 0.2 {}
T {VDD} 4 -116 0 0 0.2 0.2 {}
T {VSS} 4 100 0 0 0.2 0.2 {}
T {@symname} 10 40 0 0 0.2 0.2 {}
T {@name} 85 -140 0 0 0.2 0.2 {}
