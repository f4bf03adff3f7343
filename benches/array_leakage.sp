GWARM array leakage bench, extracted array in standby
* ------------------------------------------------------------------------------
* array_leakage.sp  standby current of the bitcell array
* ------------------------------------------------------------------------------
.include build/xschem/gwarm_bitcell.spice
.include macro/gwarm_array.spice

.csparam vref = {vdd}

* ------------------------------------------------------------------ supplies
vdd  VDD  0 {vdd}
vss  VSS  0 0
vbl  VBL  0 {vdd}
vwl  VWL  0 0
vgon GON  0 {vdd}

* ------------------------------------------------------------------ word lines
* Held low by an NMOS each, as the row drivers hold them in standby
xnwl0  WL0  GON VWL VSS sg13_lv_nmos w=0.5u l=0.13u
xnwl1  WL1  GON VWL VSS sg13_lv_nmos w=0.5u l=0.13u
xnwl2  WL2  GON VWL VSS sg13_lv_nmos w=0.5u l=0.13u
xnwl3  WL3  GON VWL VSS sg13_lv_nmos w=0.5u l=0.13u
xnwl4  WL4  GON VWL VSS sg13_lv_nmos w=0.5u l=0.13u
xnwl5  WL5  GON VWL VSS sg13_lv_nmos w=0.5u l=0.13u
xnwl6  WL6  GON VWL VSS sg13_lv_nmos w=0.5u l=0.13u
xnwl7  WL7  GON VWL VSS sg13_lv_nmos w=0.5u l=0.13u
xnwl8  WL8  GON VWL VSS sg13_lv_nmos w=0.5u l=0.13u
xnwl9  WL9  GON VWL VSS sg13_lv_nmos w=0.5u l=0.13u
xnwl10 WL10 GON VWL VSS sg13_lv_nmos w=0.5u l=0.13u
xnwl11 WL11 GON VWL VSS sg13_lv_nmos w=0.5u l=0.13u
xnwl12 WL12 GON VWL VSS sg13_lv_nmos w=0.5u l=0.13u
xnwl13 WL13 GON VWL VSS sg13_lv_nmos w=0.5u l=0.13u
xnwl14 WL14 GON VWL VSS sg13_lv_nmos w=0.5u l=0.13u
xnwl15 WL15 GON VWL VSS sg13_lv_nmos w=0.5u l=0.13u

* ------------------------------------------------------------------ bit lines
* Held at VDD by a precharge PMOS each
xpbl0   BL0   0 VBL VBL sg13_lv_pmos w=0.5u l=0.13u
xpbl1   BL1   0 VBL VBL sg13_lv_pmos w=0.5u l=0.13u
xpbl2   BL2   0 VBL VBL sg13_lv_pmos w=0.5u l=0.13u
xpbl3   BL3   0 VBL VBL sg13_lv_pmos w=0.5u l=0.13u
xpbl4   BL4   0 VBL VBL sg13_lv_pmos w=0.5u l=0.13u
xpbl5   BL5   0 VBL VBL sg13_lv_pmos w=0.5u l=0.13u
xpbl6   BL6   0 VBL VBL sg13_lv_pmos w=0.5u l=0.13u
xpbl7   BL7   0 VBL VBL sg13_lv_pmos w=0.5u l=0.13u
xpbl8   BL8   0 VBL VBL sg13_lv_pmos w=0.5u l=0.13u
xpbl9   BL9   0 VBL VBL sg13_lv_pmos w=0.5u l=0.13u
xpbl10  BL10  0 VBL VBL sg13_lv_pmos w=0.5u l=0.13u
xpbl11  BL11  0 VBL VBL sg13_lv_pmos w=0.5u l=0.13u
xpbl12  BL12  0 VBL VBL sg13_lv_pmos w=0.5u l=0.13u
xpbl13  BL13  0 VBL VBL sg13_lv_pmos w=0.5u l=0.13u
xpbl14  BL14  0 VBL VBL sg13_lv_pmos w=0.5u l=0.13u
xpbl15  BL15  0 VBL VBL sg13_lv_pmos w=0.5u l=0.13u
xpblb0  BLB0  0 VBL VBL sg13_lv_pmos w=0.5u l=0.13u
xpblb1  BLB1  0 VBL VBL sg13_lv_pmos w=0.5u l=0.13u
xpblb2  BLB2  0 VBL VBL sg13_lv_pmos w=0.5u l=0.13u
xpblb3  BLB3  0 VBL VBL sg13_lv_pmos w=0.5u l=0.13u
xpblb4  BLB4  0 VBL VBL sg13_lv_pmos w=0.5u l=0.13u
xpblb5  BLB5  0 VBL VBL sg13_lv_pmos w=0.5u l=0.13u
xpblb6  BLB6  0 VBL VBL sg13_lv_pmos w=0.5u l=0.13u
xpblb7  BLB7  0 VBL VBL sg13_lv_pmos w=0.5u l=0.13u
xpblb8  BLB8  0 VBL VBL sg13_lv_pmos w=0.5u l=0.13u
xpblb9  BLB9  0 VBL VBL sg13_lv_pmos w=0.5u l=0.13u
xpblb10 BLB10 0 VBL VBL sg13_lv_pmos w=0.5u l=0.13u
xpblb11 BLB11 0 VBL VBL sg13_lv_pmos w=0.5u l=0.13u
xpblb12 BLB12 0 VBL VBL sg13_lv_pmos w=0.5u l=0.13u
xpblb13 BLB13 0 VBL VBL sg13_lv_pmos w=0.5u l=0.13u
xpblb14 BLB14 0 VBL VBL sg13_lv_pmos w=0.5u l=0.13u
xpblb15 BLB15 0 VBL VBL sg13_lv_pmos w=0.5u l=0.13u

* ------------------------------------------------------------------ array
xarray WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0
+ BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14
+ BLB15 VDD VSS gwarm_array
.include macro/gwarm_array_ic.spice

.save i(vdd) i(vbl) v(xarray.xcell_0_0.q) v(xarray.xcell_0_0.qb)
+ v(xarray.xcell_15_15.q) v(xarray.xcell_15_15.qb)

* ------------------------------------------------------------------ measures
* The bit lines start from 0 V and are charged within the first nanosecond.
* The current is averaged once every node has settled, and counts only if
* the first and the critical cell still hold their initial 0.
.control
tran 20p 20n 0 200p uic

meas tran isupply avg i(vdd) from=10n to=20n
meas tran ibitline avg i(vbl) from=10n to=20n
meas tran q_first find v(xarray.xcell_0_0.q) at=20n
meas tran qb_first find v(xarray.xcell_0_0.qb) at=20n
meas tran q_far find v(xarray.xcell_15_15.q) at=20n
meas tran qb_far find v(xarray.xcell_15_15.qb) at=20n

let held = q_first lt 0.1*vref and q_far lt 0.1*vref and qb_first gt 0.9*vref and qb_far gt 0.9*vref
let iua = -(isupply + ibitline)*1e6
if held and iua gt 0
  echo "i_leak_ua = $&iua"
else
  echo "error: a cell lost its state or no standby current was measured"
end
.endc
.end
