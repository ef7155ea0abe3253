* vbstart: Vb generator started three ways, supply current, tap and ECO settling
.include periphery.spice

* slow start: supplies ramp 0 to {vdd} over 100 us; ECO 0->1 at 110 us, 1->0 at 114 us; end at 118 us
VVDD_SLOW vdd_slow 0 pwl(0 0 100u {vdd})
VVDDB_SLOW vddb_slow 0 pwl(0 0 100u {vdd})

* fast start: a 10 ns ramp
VVDD_FAST vdd_fast 0 pwl(0 0 10n {vdd})
VVDDB_FAST vddb_fast 0 pwl(0 0 10n {vdd})

* zero start: supplies up from the first instant, beta multiplier at zero current
VVDD_ZERO vdd_zero 0 {vdd}
VVDDB_ZERO vddb_zero 0 {vdd}
.ic v(xzero.xvb.pb)={vdd} v(xzero.xvb.nb)=0

VVDDO vddo 0 {vdd}

* idle read path: lines, deselects and reset at VDD, selects and strobes low
VWSEL wsel 0 0
VXFER xfer 0 0
VSAE sae 0 0

* ECO through a source resistance with a real edge; the fast and zero starts stay in FAST
VECOS ecos 0 pwl(0 0 110u 0 {110u+0.1n} {vdd} 114u {vdd} {114u+0.1n} 0)
RECO ecos eco 1k
VECO_HELD eco_held 0 0

XSLOW vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow
+ vdd_slow vdd_slow vdd_slow vdd_slow wsel wsel wsel wsel vdd_slow vdd_slow vdd_slow xfer sae
+ eco q_slow qb_slow vb_slow vtap_slow vdd_slow vddb_slow 0 sense_core
XFAST vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast
+ vdd_fast vdd_fast vdd_fast vdd_fast wsel wsel wsel wsel vdd_fast vdd_fast vdd_fast xfer sae
+ eco_held q_fast qb_fast vb_fast vtap_fast vdd_fast vddb_fast 0 sense_core
XZERO vdd_zero vdd_zero vdd_zero vdd_zero vdd_zero vdd_zero vdd_zero vdd_zero
+ vdd_zero vdd_zero vdd_zero vdd_zero wsel wsel wsel wsel vdd_zero vdd_zero vdd_zero xfer sae
+ eco_held q_zero qb_zero vb_zero vtap_zero vdd_zero vddb_zero 0 sense_core

* output loads, on their own supply
XLQ_SLOW q_slow vddo 0 fo4
XLQB_SLOW qb_slow vddo 0 fo4
XLQ_FAST q_fast vddo 0 fo4
XLQB_FAST qb_fast vddo 0 fo4
XLQ_ZERO q_zero vddo 0 fo4
XLQB_ZERO qb_zero vddo 0 fo4


.control
save v(eco) i(VVDDB_SLOW)
+ v(vddb_slow) v(vb_slow) v(vtap_slow) v(xslow.xvb.sub)
+ v(vddb_fast) v(vb_fast) v(vtap_fast) v(xfast.xvb.sub)
+ v(vddb_zero) v(vb_zero) v(vtap_zero) v(xzero.xvb.sub)
* a 40 ns step bound gives the latest start-up of a 10 ns bound within 0.1 %, the other two starts within
* 5 % and the settling times within 2 % (tt), in a quarter of the time
tran 2n 118u 0 40n
* the start-up nodes by names of their own: the extracted core renames inner nets
let sub_slow = v(xslow.xvb.sub)
let sub_fast = v(xfast.xvb.sub)
let sub_zero = v(xzero.xvb.sub)
set wr_singlescale
set wr_vecnames
wrdata vbstart.txt v(eco) i(VVDDB_SLOW)
+ v(vddb_slow) v(vb_slow) v(vtap_slow) sub_slow
+ v(vddb_fast) v(vb_fast) v(vtap_fast) sub_fast
+ v(vddb_zero) v(vb_zero) v(vtap_zero) sub_zero
.endc
.end
