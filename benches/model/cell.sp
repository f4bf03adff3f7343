GWARM model bench, bitcell read current
* ------------------------------------------------------------------------------
* cell.sp  read current of one cell holding 0
* ------------------------------------------------------------------------------
.include build/xschem/gwarm_bitcell.spice

.csparam vref = {vdd}

* ------------------------------------------------------------------ bias
* Both bit lines are held at the precharge level and the word line is on,
* so the current into BL is the cell's read current at the start of a read.
vdd  VDD 0 {vdd}
vss  VSS 0 0
vbl  BL  0 {vdd}
vblb BLB 0 {vdd}
vwl  WL  0 pwl(0 0 0.2n 0 0.25n {vdd})

xcell WL BL BLB VDD VSS gwarm_bitcell
.ic v(xcell.q)=0 v(xcell.qb)={vdd}

.option method=gear
.save i(vbl) v(xcell.q) v(xcell.qb)

* ------------------------------------------------------------------ current
.control
tran 5p 1.5n 0 5p uic
let iread = -1
let qb_end = -1
meas tran iread avg i(vbl) from=1n to=1.45n
meas tran qb_end find v(xcell.qb) at=1.45n
let i_cell_ua = -1e6*iread
echo "i_cell_ua = $&i_cell_ua"
echo "qb_end_v = $&qb_end"
.endc
.end
