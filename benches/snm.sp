* read static noise margin of the bitcell: butterfly in read, loop broken at a storage node
vdd vdd 0 {vdd}
* read: word line and both bit lines at the supply
xcell vdd vdd vdd vdd 0 bitcell
* one storage node tied to the swept source (1 mohm), the other left free (1 tohm)
vin in 0 0
rq in xcell.q 1e-3
rqb in xcell.qb 1e12
.dc vin 0 {vdd} 1m
.control
* curve A: q forced, qb = f(q)
run
* curve B: qb forced, q = g(qb)
alter rq resistance = 1e12
alter rqb resistance = 1e-3
run
set wr_singlescale
set wr_vecnames
wrdata snm_curves.txt dc1.v(xcell.qb) dc2.v(xcell.q)
.endc
.end
