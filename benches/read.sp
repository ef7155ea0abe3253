* read: access time, ECO swing and energy per read of the slice, FAST then ECO
.include periphery.spice
.param eco=0

* the default tolerances put 40-60 ps between points on the XFER and SAE edges and misplace
* their crossings by up to 20 ps, so this bench runs tighter
.options reltol=1e-4 chgtol=1e-16

* the slice as in spice/slice.spice, with VDD split by block so that the energy is printed by block
vcol vddcol 0 {vdd}
vcore vddcore 0 {vdd}
vchain vddchain 0 {vdd}
vwd vddwd 0 {vdd}
vvss vss 0 0
xcol0 BL0 BLB0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB VDDCOL VSS column
xcol1 BL1 BLB1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB VDDCOL VSS column
xcol2 BL2 BLB2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB VDDCOL VSS column
xcol3 BL3 BLB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB VDDCOL VSS column
xwd WDL WDLB DIN WEN VDDWD VSS wdrv
xcore BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 RSELB0 RSELB1 RSELB2 RSELB3 WSEL0 WSEL1 WSEL2 WSEL3
+ WDL WDLB RST XFER SAE ECO Q QB VB VTAP VDDCORE VDDB VSS sense_core
xse CLK ECO WE PCHB RST XFER SAE WLEN WEN VDDCHAIN VSS sechain

vddb vddb 0 {vdd}
vddwl vddwl 0 {vdd}
vddl vddl 0 {vdd}

* reads 0-3: 6 ns high, 3 ns low (energy from 1 and 2); 4-5 after 2 ns of CLK low; 6-7 after
* 1 us of CLK low; 8-9 with 50 ns of CLK high, the datasheet's longest
vclk clks 0 pwl(0 0 2n 0 2.05n {vdd} 8n {vdd} 8.05n 0 11n 0 11.05n {vdd} 17n {vdd} 17.05n 0
+ 20n 0 20.05n {vdd} 26n {vdd} 26.05n 0 29n 0 29.05n {vdd} 35n {vdd} 35.05n 0
+ 37n 0 37.05n {vdd} 43n {vdd} 43.05n 0 45n 0 45.05n {vdd} 51n {vdd} 51.05n 0
+ 1051n 0 1051.05n {vdd} 1057n {vdd} 1057.05n 0 2057n 0 2057.05n {vdd} 2063n {vdd} 2063.05n 0
+ 2066n 0 2066.05n {vdd} 2116n {vdd} 2116.05n 0 2119n 0 2119.05n {vdd} 2169n {vdd} 2169.05n 0)
rclk clks clk 1k
veco ecos 0 {eco*vdd}
reco ecos eco 1k
vwe wes 0 0
rwe wes we 1k
vdin dins 0 0
rdin dins din 1k

* column 0 selected through precharge too; no write select
vrsel0 rsel0s 0 0
rrsel0 rsel0s rselb0 1k
vrsel1 rsel1s 0 {vdd}
rrsel1 rsel1s rselb1 1k
vrsel2 rsel2s 0 {vdd}
rrsel2 rsel2s rselb2 1k
vrsel3 rsel3s 0 {vdd}
rrsel3 rsel3s rselb3 1k
vwsel wsels 0 0
rwsel0 wsels wsel0 1k
rwsel1 wsels wsel1 1k
rwsel2 wsels wsel2 1k
rwsel3 wsels wsel3 1k

* rows 1, 0, 1, 0 ...; selects move in the middle of clock low
vsel0 sel0s 0 pwl(0 0 9.5n 0 9.55n {vdd} 18.5n {vdd} 18.55n 0 27.5n 0 27.55n {vdd} 36n {vdd} 36.05n 0
+ 44n 0 44.05n {vdd} 551n {vdd} 551.05n 0 1557n 0 1557.05n {vdd} 2064.5n {vdd} 2064.55n 0 2117.5n 0 2117.55n {vdd})
rsel0 sel0s sel0 1k
vsel1 sel1s 0 pwl(0 {vdd} 9.5n {vdd} 9.55n 0 18.5n 0 18.55n {vdd} 27.5n {vdd} 27.55n 0 36n 0 36.05n {vdd}
+ 44n {vdd} 44.05n 0 551n 0 551.05n {vdd} 1557n {vdd} 1557.05n 0 2064.5n 0 2064.55n {vdd} 2117.5n {vdd} 2117.55n 0)
rsel1 sel1s sel1 1k
xrow0 wlen sel0 wl0 vddwl 0 wlrow
xrow1 wlen sel1 wl1 vddwl 0 wlrow
xh2 wl2 vddwl 0 wlheld
xh3 wl3 vddwl 0 wlheld
xh4 wl4 vddwl 0 wlheld
xh5 wl5 vddwl 0 wlheld
xh6 wl6 vddwl 0 wlheld
xh7 wl7 vddwl 0 wlheld
xh8 wl8 vddwl 0 wlheld
xh9 wl9 vddwl 0 wlheld
xh10 wl10 vddwl 0 wlheld
xh11 wl11 vddwl 0 wlheld
xh12 wl12 vddwl 0 wlheld
xh13 wl13 vddwl 0 wlheld
xh14 wl14 vddwl 0 wlheld
xh15 wl15 vddwl 0 wlheld

xlq q vddl 0 fo4
xlqb qb vddl 0 fo4

* expected Q of each cycle's read, for the post script (a bench marker, loads nothing)
vexp expq 0 pwl(0 {vdd} 10.9n {vdd} 10.95n 0 19.9n 0 19.95n {vdd} 28.9n {vdd} 28.95n 0 36.9n 0 36.95n {vdd}
+ 44.9n {vdd} 44.95n 0 1050.9n 0 1050.95n {vdd} 2056.9n {vdd} 2056.95n 0 2065.9n 0 2065.95n {vdd}
+ 2118.9n {vdd} 2118.95n 0)

* column 0 holds 0 in row 0 and 1 in row 1; the other columns the opposite
.ic v(xcol0.x0.q)=0 v(xcol0.x1.q)={vdd} v(xcol1.x0.q)={vdd} v(xcol1.x1.q)=0
.ic v(xcol2.x0.q)={vdd} v(xcol2.x1.q)=0 v(xcol3.x0.q)={vdd} v(xcol3.x1.q)=0
.ic v(xcol0.x2.q)=0 v(xcol0.x3.q)=0 v(xcol0.x4.q)=0 v(xcol0.x5.q)=0 v(xcol0.x6.q)=0
+ v(xcol0.x7.q)=0 v(xcol0.x8.q)=0 v(xcol0.x9.q)=0 v(xcol0.x10.q)=0 v(xcol0.x11.q)=0
+ v(xcol0.x12.q)=0 v(xcol0.x13.q)=0 v(xcol0.x14.q)=0 v(xcol0.x15.q)=0
.ic v(xcol1.x2.q)=0 v(xcol1.x3.q)=0 v(xcol1.x4.q)=0 v(xcol1.x5.q)=0 v(xcol1.x6.q)=0
+ v(xcol1.x7.q)=0 v(xcol1.x8.q)=0 v(xcol1.x9.q)=0 v(xcol1.x10.q)=0 v(xcol1.x11.q)=0
+ v(xcol1.x12.q)=0 v(xcol1.x13.q)=0 v(xcol1.x14.q)=0 v(xcol1.x15.q)=0
.ic v(xcol2.x2.q)=0 v(xcol2.x3.q)=0 v(xcol2.x4.q)=0 v(xcol2.x5.q)=0 v(xcol2.x6.q)=0
+ v(xcol2.x7.q)=0 v(xcol2.x8.q)=0 v(xcol2.x9.q)=0 v(xcol2.x10.q)=0 v(xcol2.x11.q)=0
+ v(xcol2.x12.q)=0 v(xcol2.x13.q)=0 v(xcol2.x14.q)=0 v(xcol2.x15.q)=0
.ic v(xcol3.x2.q)=0 v(xcol3.x3.q)=0 v(xcol3.x4.q)=0 v(xcol3.x5.q)=0 v(xcol3.x6.q)=0
+ v(xcol3.x7.q)=0 v(xcol3.x8.q)=0 v(xcol3.x9.q)=0 v(xcol3.x10.q)=0 v(xcol3.x11.q)=0
+ v(xcol3.x12.q)=0 v(xcol3.x13.q)=0 v(xcol3.x14.q)=0 v(xcol3.x15.q)=0

.control
set probes = ( v(clk) v(q) v(qb) v(bl0) v(blb0) v(expq) i(vcol) i(vcore) i(vchain) i(vwd) v(xfer) v(sae) v(rst) v(wl0) v(wl1) v(xcore.sn) v(xcore.snb) v(xcore.rdl) v(xcore.rdlb) )
save $probes
tran 5n 2172n
set wr_singlescale
set wr_vecnames
wrdata read_fast.txt $probes
alterparam eco=1
reset
tran 5n 2172n
wrdata read_eco.txt $probes
.endc
.end
