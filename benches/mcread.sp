* mcread: reads of 0 and 1 in both modes on a mismatch sample of one column with the sense core and the chain
.include periphery.spice
.csparam supply={vdd}

* the latch regenerates on some 15 fF a side: at the default charge tolerance (10 fC) the step control
* ignores those nodes and can step over the decision; the direct operating point never converges here,
* so gmin stepping starts at once
.options chgtol=1e-15 noopiter

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vddwl vddwl 0 {vdd}
vddl vddl 0 {vdd}

* clock 6 ns high, 3 ns low, after a 2 ns reset phase in precharge
vclk clks 0 pulse(0 {vdd} 2n 50p 50p 5.95n 9n)
rclk clks clk 1k
veco ecos 0 0
reco ecos eco 1k
vwe wes 0 0
rwe wes we 1k
vrsel rsels 0 0
rrsel rsels rselb0 1k

* column 0 through the core's read mux; the other mux inputs held at VDD and off, no write select
xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pchb vdd 0 column
xcore bl blb vdd vdd vdd vdd vdd vdd rselb0 vdd vdd vdd 0 0 0 0 vdd vdd rst xfer sae eco q qb vb vtap vdd vddb 0 sense_core
xse clk eco we pchb rst xfer sae wlen wen vdd 0 sechain
* precharge gates of the three columns left out (3 x 7 fF)
xpl pchb 0 cparasitic c=21f
xlq q vddl 0 fo4
xlqb qb vddl 0 fo4

* rows 0, 1; selects move in the middle of clock low
vsel0 sel0s 0 pwl(0 {vdd} 9.5n {vdd} 9.55n 0)
rsel0 sel0s sel0 1k
vsel1 sel1s 0 pwl(0 0 9.5n 0 9.55n {vdd})
rsel1 sel1s sel1 1k
xrow0 wlen sel0 wl0 vddwl 0 wlrow
xrow1 wlen sel1 wl1 vddwl 0 wlrow
* pass gates of the three columns left out on rows 0 and 1, as the row driver lumps its own (3 x 2 x 0.9 fF)
xwl0 wl0 0 cparasitic c=5.4f
xwl1 wl1 0 cparasitic c=5.4f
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

* expected Q of each cycle's read, for the post script (a bench marker, loads nothing)
vexp expq 0 pwl(0 0 10.9n 0 10.95n {vdd})

* column 0 holds 0 in row 0 and 1 in row 1
.ic v(xcol.x0.q)=0 v(xcol.x1.q)={vdd}
.ic v(xcol.x2.q)=0 v(xcol.x3.q)=0 v(xcol.x4.q)=0 v(xcol.x5.q)=0 v(xcol.x6.q)=0
.ic v(xcol.x7.q)=0 v(xcol.x8.q)=0 v(xcol.x9.q)=0 v(xcol.x10.q)=0 v(xcol.x11.q)=0
.ic v(xcol.x12.q)=0 v(xcol.x13.q)=0 v(xcol.x14.q)=0 v(xcol.x15.q)=0

* each run ends once CLK has fallen after the second read; ECO rises by alter, which keeps the parse
.control
save v(clk) v(q) v(qb) v(expq) v(xcore.sn) v(xcore.snb) v(sae)
tran 100p 17.5n 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata mc_fast.txt v(clk) v(q) v(qb) v(expq) v(xcore.sn) v(xcore.snb) v(sae)
alter veco dc = supply
tran 100p 17.5n 0 0.5n
wrdata mc_eco.txt v(clk) v(q) v(qb) v(expq) v(xcore.sn) v(xcore.snb) v(sae)
.endc
.end
