* rw: checkerboard and inverse written and read back on all four columns, ECO then FAST
.include periphery.spice
.include ../spice/slice.spice
.include rw_stimulus.spice

* the latch regenerates on some 15 fF a side: at the default charge tolerance (10 fC) the step control
* ignores those nodes, steps over the decision and can settle the latch the wrong way; with chgtol 1e-15
* a reltol of 2e-3 read all 32 at the five corners in 0.7 of the time of the default
.options reltol=2e-3 chgtol=1e-15

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vddwl vddwl 0 {vdd}
vddl vddl 0 {vdd}

* stimulus sources through 1 kohm
rclk clks clk 1k
reco ecos eco 1k
rwe wes we 1k
rdin dins din 1k
rrsel0 rsel0s rselb0 1k
rrsel1 rsel1s rselb1 1k
rrsel2 rsel2s rselb2 1k
rrsel3 rsel3s rselb3 1k
rwsel0 wsel0s wsel0 1k
rwsel1 wsel1s wsel1 1k
rwsel2 wsel2s wsel2 1k
rwsel3 wsel3s wsel3 1k
rsel0 sel0s sel0 1k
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

xs clk eco we din rselb0 rselb1 rselb2 rselb3 wsel0 wsel1 wsel2 wsel3
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlen q qb vdd vddb 0 slice
xlq q vddl 0 fo4
xlqb qb vddl 0 fo4

.control
save v(clk) v(q) v(qb) v(expq) v(chk) v(eco) v(xs.vb)
run
set wr_singlescale
set wr_vecnames
wrdata rw.txt v(clk) v(q) v(qb) v(expq) v(chk) v(eco) v(xs.vb)
.endc
.end
