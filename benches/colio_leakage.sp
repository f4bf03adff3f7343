GWARM column I/O leakage bench, one extracted cell in standby
* ------------------------------------------------------------------------------
* colio_leakage.sp  standby current of one column I/O cell
* ------------------------------------------------------------------------------
.include build/xschem/gwarm_colio.spice

.csparam vref = {vdd}

* ------------------------------------------------------------------ supplies
vio   VDDIO 0 {vdd}
vss   VSS   0 0
vcell VC    0 {vdd}

* ------------------------------------------------------------------ standby levels
* As the column control holds them while CLK is low: precharge on, write
* driver off, data latch transparent. PCL, WEN, WDE, CLK and D are low,
* WENB and CKB high.
vhi hi_s 0 {vdd}
vlo lo_s 0 0
xbhi HI hi_s VDDIO VSS sg13g2_buf_8
xblo LO lo_s VDDIO VSS sg13g2_buf_8

* ------------------------------------------------------------------ cell
* The bit lines are held by the cell's own precharge alone.
xcolio BL BLB LO LO HI LO LO HI LO VC VSS gwarm_colio

.save i(vcell) v(BL) v(BLB)

* ------------------------------------------------------------------ measures
* Nodes between off devices settle for some 100 ns, so the current is
* averaged late. It counts only if both bit lines still hold their precharge.
.control
set num_threads=1
tran 100p 200n 0 2n uic

meas tran icell avg i(vcell) from=150n to=200n
meas tran vbl find v(BL) at=200n
meas tran vblb find v(BLB) at=200n

let held = vbl gt 0.9*vref and vblb gt 0.9*vref
let ina = -icell*1e9
if held and ina gt 0
  echo "i_leak_na = $&ina"
else
  echo "error: a bit line lost its precharge or no standby current was measured"
end
.endc
.end
