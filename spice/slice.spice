* mimsa column slice: four columns, write driver, sense core and sense-enable chain

.subckt slice CLK ECO WE DIN RSELB0 RSELB1 RSELB2 RSELB3 WSEL0 WSEL1 WSEL2 WSEL3
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLEN Q QB VDD VDDB VSS
xcol0 BL0 BLB0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB VDD VSS column
xcol1 BL1 BLB1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB VDD VSS column
xcol2 BL2 BLB2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB VDD VSS column
xcol3 BL3 BLB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB VDD VSS column
xwd WDL WDLB DIN WEN VDD VSS wdrv
xcore BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 RSELB0 RSELB1 RSELB2 RSELB3 WSEL0 WSEL1 WSEL2 WSEL3
+ WDL WDLB RST XFER SAE ECO Q QB VB VTAP VDD VDDB VSS sense_core
xse CLK ECO WE PCHB RST XFER SAE WLEN WEN VDD VSS sechain
.ends
