* hold leakage of one bitcell: supply and both bit lines at vdd, word line low
vdd vdd 0 {vdd}
xcell vdd vdd 0 vdd 0 bitcell
* defined start, q low; the cell is symmetric
.ic v(xcell.q)=0 v(xcell.qb)={vdd}
.save i(vdd)
.tran 100p 40n
* average over the second half, once the cell has settled
.meas tran i_bit_pa avg par('-i(vdd)*1e12') from=20n to=40n
.end
