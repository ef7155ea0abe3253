v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -270 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=BUS}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VSS}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 20 -300 2 0 {name=l2 lab=OUT}
