* read: access time, ECO swing and energy per read of the slice, FAST then ECO
.include periphery.spice
.include ../spice/slice.spice
.param eco=0

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vddwl vddwl 0 {vdd}
vddl vddl 0 {vdd}

* clock 6 ns high, 3 ns low, after a 2 ns reset phase in precharge
vclk clks 0 pulse(0 {vdd} 2n 50p 50p 5.95n 9n)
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
rwsel wsels wsel 1k

* rows 1, 0, 1, 0; selects move in the middle of clock low
vsel0 sel0s 0 pwl(0 0 9.5n 0 9.55n {vdd} 18.5n {vdd} 18.55n 0 27.5n 0 27.55n {vdd})
rsel0 sel0s sel0 1k
vsel1 sel1s 0 pwl(0 {vdd} 9.5n {vdd} 9.55n 0 18.5n 0 18.55n {vdd} 27.5n {vdd} 27.55n 0)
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

xs clk eco we din rselb0 rselb1 rselb2 rselb3 wsel wsel wsel wsel
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlen q qb vdd vddb 0 slice
xlq q vddl 0 fo4
xlqb qb vddl 0 fo4

* expected Q of each cycle's read, for the post script (a bench marker, loads nothing)
vexp expq 0 pwl(0 {vdd} 10.9n {vdd} 10.95n 0 19.9n 0 19.95n {vdd} 28.9n {vdd} 28.95n 0)

* column 0 holds 0 in row 0 and 1 in row 1; the other columns the opposite
.ic v(xs.xcol0.x0.q)=0 v(xs.xcol0.x1.q)={vdd} v(xs.xcol1.x0.q)={vdd} v(xs.xcol1.x1.q)=0
.ic v(xs.xcol2.x0.q)={vdd} v(xs.xcol2.x1.q)=0 v(xs.xcol3.x0.q)={vdd} v(xs.xcol3.x1.q)=0
.ic v(xs.xcol0.x2.q)=0 v(xs.xcol0.x3.q)=0 v(xs.xcol0.x4.q)=0 v(xs.xcol0.x5.q)=0 v(xs.xcol0.x6.q)=0
+ v(xs.xcol0.x7.q)=0 v(xs.xcol0.x8.q)=0 v(xs.xcol0.x9.q)=0 v(xs.xcol0.x10.q)=0 v(xs.xcol0.x11.q)=0
+ v(xs.xcol0.x12.q)=0 v(xs.xcol0.x13.q)=0 v(xs.xcol0.x14.q)=0 v(xs.xcol0.x15.q)=0
.ic v(xs.xcol1.x2.q)=0 v(xs.xcol1.x3.q)=0 v(xs.xcol1.x4.q)=0 v(xs.xcol1.x5.q)=0 v(xs.xcol1.x6.q)=0
+ v(xs.xcol1.x7.q)=0 v(xs.xcol1.x8.q)=0 v(xs.xcol1.x9.q)=0 v(xs.xcol1.x10.q)=0 v(xs.xcol1.x11.q)=0
+ v(xs.xcol1.x12.q)=0 v(xs.xcol1.x13.q)=0 v(xs.xcol1.x14.q)=0 v(xs.xcol1.x15.q)=0
.ic v(xs.xcol2.x2.q)=0 v(xs.xcol2.x3.q)=0 v(xs.xcol2.x4.q)=0 v(xs.xcol2.x5.q)=0 v(xs.xcol2.x6.q)=0
+ v(xs.xcol2.x7.q)=0 v(xs.xcol2.x8.q)=0 v(xs.xcol2.x9.q)=0 v(xs.xcol2.x10.q)=0 v(xs.xcol2.x11.q)=0
+ v(xs.xcol2.x12.q)=0 v(xs.xcol2.x13.q)=0 v(xs.xcol2.x14.q)=0 v(xs.xcol2.x15.q)=0
.ic v(xs.xcol3.x2.q)=0 v(xs.xcol3.x3.q)=0 v(xs.xcol3.x4.q)=0 v(xs.xcol3.x5.q)=0 v(xs.xcol3.x6.q)=0
+ v(xs.xcol3.x7.q)=0 v(xs.xcol3.x8.q)=0 v(xs.xcol3.x9.q)=0 v(xs.xcol3.x10.q)=0 v(xs.xcol3.x11.q)=0
+ v(xs.xcol3.x12.q)=0 v(xs.xcol3.x13.q)=0 v(xs.xcol3.x14.q)=0 v(xs.xcol3.x15.q)=0

.control
set probes = ( v(clk) v(q) v(qb) v(xs.bl0) v(xs.blb0) v(expq) i(vdd) v(xs.xfer) v(xs.sae) v(xs.rst) v(wl0) v(wl1) v(xs.xcore.sn) v(xs.xcore.snb) v(xs.xcore.rdl) v(xs.xcore.rdlb) )
save $probes
tran 100p 38n
set wr_singlescale
set wr_vecnames
wrdata read_fast.txt $probes
alterparam eco=1
reset
tran 100p 38n
wrdata read_eco.txt $probes
.endc
.end
