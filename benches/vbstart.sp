* vbstart: Vb generator start-up from a supply ramp, supply current, tap and ECO settling
.include periphery.spice
* supplies ramp 0 to {vdd} over 100 us; ECO 0->1 at 110 us, 1->0 at 114 us; end at 118 us

VVDD vdd 0 pwl(0 0 100u {vdd})
VVDDB vddb 0 pwl(0 0 100u {vdd})
VVDDO vddo 0 {vdd}

* idle read path: lines, deselects and reset at VDD, selects and strobes low
VWSEL wsel 0 0
VXFER xfer 0 0
VSAE sae 0 0

* ECO through a source resistance with a real edge
VECOS ecos 0 pwl(0 0 110u 0 {110u+0.1n} {vdd} 114u {vdd} {114u+0.1n} 0)
RECO ecos eco 1k

XDUT vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd wsel wsel wsel wsel
+ vdd vdd vdd xfer sae eco q qb vb vtap vdd vddb 0 sense_core

* output load, on its own supply
XLQ q vddo 0 fo4
XLQB qb vddo 0 fo4


.control
save v(vb) v(vtap) v(vddb) v(eco) v(xdut.xvb.sub) i(VVDDB)
tran 2n 118u 0 10n
set wr_singlescale
set wr_vecnames
wrdata vbstart.txt v(vb) v(vtap) v(vddb) v(eco) v(xdut.xvb.sub) i(VVDDB)
.endc
.end
