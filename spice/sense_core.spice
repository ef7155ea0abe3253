* mimsa sense core: read and write mux, charge-transfer preamp, latch, vb generator

.subckt sense_core BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 RSELB0 RSELB1 RSELB2 RSELB3
+ WSEL0 WSEL1 WSEL2 WSEL3 WDL WDLB RST XFER SAE ECO Q QB VB VTAP VDD VDDB VSS
xmux BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 RSELB0 RSELB1 RSELB2 RSELB3 WSEL0 WSEL1 WSEL2 WSEL3
+ RDL RDLB WDL WDLB VDD VSS colmux
xpre RDL RDLB VB SN SNB RST XFER VDD VSS preamp
xlat SN SNB SAE Q QB VDD VSS latch
* generator on its own supply, so the energy rows read VDD alone
xvb ECO VB VTAP VDDB VSS vbgen
.ends
