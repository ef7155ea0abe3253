* read: access time, swing, restore, energy per read and resting current of the slice, FAST then ECO
.include periphery.spice
.param eco=0

* the default chgtol (10 fC) leaves the chain's small nodes out of the step control and puts access
* 20-45 ps off; these keep access, SAE gap, swing and block energy within 4 ps, 2 ps, 1.9 mV and 1.4 %
* of a reltol=1e-4 run at tt and ss_hot, in 0.42 of its Newton iterations
.options reltol=3e-3 chgtol=1e-16 trtol=2.8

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

* reads 0-3: 6 ns high, 3 ns low (energy from 1 and 2); 4-5 after 2 ns of CLK low; 6-7 each after
* 1 us of CLK low with 1 us of CLK high; 8 with CLK high just over the slowest access, so that CLK
* falls before the restore at the slow corners; 9 a normal read after it
.param short_high=3.2n
vclk clks 0 pwl(0 0 2n 0 2.05n {vdd} 8n {vdd} 8.05n 0 11n 0 11.05n {vdd} 17n {vdd} 17.05n 0
+ 20n 0 20.05n {vdd} 26n {vdd} 26.05n 0 29n 0 29.05n {vdd} 35n {vdd} 35.05n 0
+ 37n 0 37.05n {vdd} 43n {vdd} 43.05n 0 45n 0 45.05n {vdd} 51n {vdd} 51.05n 0
+ 1051n 0 1051.05n {vdd} 2051n {vdd} 2051.05n 0 3051n 0 3051.05n {vdd} 4051n {vdd} 4051.05n 0
+ 4054n 0 4054.05n {vdd} {4054n+short_high} {vdd} {4054.05n+short_high} 0
+ {4057n+short_high} 0 {4057.05n+short_high} {vdd} {4063n+short_high} {vdd} {4063.05n+short_high} 0)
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
+ 44n 0 44.05n {vdd} 551n {vdd} 551.05n 0 2551n 0 2551.05n {vdd} 4052.5n {vdd} 4052.55n 0
+ {4055.5n+short_high} 0 {4055.55n+short_high} {vdd})
rsel0 sel0s sel0 1k
vsel1 sel1s 0 pwl(0 {vdd} 9.5n {vdd} 9.55n 0 18.5n 0 18.55n {vdd} 27.5n {vdd} 27.55n 0 36n 0 36.05n {vdd}
+ 44n {vdd} 44.05n 0 551n 0 551.05n {vdd} 2551n {vdd} 2551.05n 0 4052.5n 0 4052.55n {vdd}
+ {4055.5n+short_high} {vdd} {4055.55n+short_high} 0)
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

* expected Q of each cycle's read, for the post script (a bench marker, loads nothing); it moves with
* the selects, so that its edges add no time points
vexp expq 0 pwl(0 {vdd} 9.5n {vdd} 9.55n 0 18.5n 0 18.55n {vdd} 27.5n {vdd} 27.55n 0 36n 0 36.05n {vdd}
+ 44n {vdd} 44.05n 0 551n 0 551.05n {vdd} 2551n {vdd} 2551.05n 0 4052.5n 0 4052.55n {vdd}
+ {4055.5n+short_high} {vdd} {4055.55n+short_high} 0)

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
set probes = ( v(clk) v(q) v(qb) v(bl0) v(blb0) v(pchb) v(expq) i(vcol) i(vcore) i(vchain) i(vwd) v(xfer) v(sae) v(rst) v(wl0) v(wl1) v(xcore.sn) v(xcore.snb) v(xcore.rdl) v(xcore.rdlb) )
save $probes
* the step bounds the time step at 50 ns over the 1 us spans
tran 50n 4071n
set wr_singlescale
set wr_vecnames
wrdata read_fast.txt $probes
alterparam eco=1
alterparam short_high=4.35n
reset
tran 50n 4071n
wrdata read_eco.txt $probes
.endc
.end
