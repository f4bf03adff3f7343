GWARM block leakage bench, every block in standby on its own supply
* ------------------------------------------------------------------------------
* leakage_blocks.sp  standby current of each block
* ------------------------------------------------------------------------------
.include build/xschem/gwarm_bitcell.spice
.include build/xschem/gwarm_rowdec.spice
.include build/xschem/gwarm_pulsegen.spice
.include build/xschem/gwarm_colctl.spice
.include build/xschem/gwarm_colio.spice
.include build/xschem/gwarm_sense.spice
.include macro/gwarm_array.spice
.include build/rtl/gwarm_ctrl.spice

* ------------------------------------------------------------------ supplies
vio       VDDIO 0 {vdd}
vss       VSS   0 0
varray    va    0 {vdd}
vrowdec   vr    0 {vdd}
vpulsegen vp    0 {vdd}
vcolio    vc    0 {vdd}
vsense    vs    0 {vdd}
vcolctl   vk    0 {vdd}
vctrl     vq    0 {vdd}

* ------------------------------------------------------------------ standby levels
* Precharge on, no cycle, word lines low, RST_N high, CLK low.
vhi hi_s 0 {vdd}
vlo lo_s 0 0
xbhi HI hi_s VDDIO VSS sg13g2_buf_8
xblo LO lo_s VDDIO VSS sg13g2_buf_8

* ------------------------------------------------------------------ blocks
* One column cell and one sense amplifier stand for the sixteen of the macro.
* The array's bit lines are held by a source of their own, whose current is
* the pass-gate leakage that the precharge supplies in the macro. The column
* cell and sense amplifier share a bit-line pair that only the precharge holds,
* and the column control drives that one column.
vbitline vbl 0 {vdd}
xarray LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ va VSS gwarm_array
.include macro/gwarm_array_ic.spice
xrowdec LO LO LO LO LO WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12
+ WL13 WL14 WL15 vr VSS gwarm_rowdec
xpulse  LO HI LO LO WLEN SAE ISOE DONE vp VSS gwarm_pulsegen
xcolctl LO LO LO LO PCL WENB WEN ISOG CKB vk VSS gwarm_colctl
xcolio  BL BLB PCL WEN WENB LO LO CKB LO vc VSS gwarm_colio
xsense  BL BLB LO ISOG HI Q vs VSS gwarm_sense
xctrl   LO HI LO LO LO LO LO LO LO START RD PCH_N WDE AQ0 AQ1 AQ2 AQ3 vq VSS gwarm_ctrl

.save i(vbitline) i(varray) i(vrowdec) i(vpulsegen) i(vcolio) i(vsense) i(vcolctl) i(vctrl)

* ------------------------------------------------------------------ measures
* Nodes inside stacks of off devices take some 100 ns to reach the level
* at which the stack leaks least, so the current is averaged late.
.control
tran 100p 200n 0 2n uic
meas tran iarray avg i(varray)    from=150n to=200n
meas tran ibl    avg i(vbitline)  from=150n to=200n
meas tran irow   avg i(vrowdec)   from=150n to=200n
meas tran ipulse avg i(vpulsegen) from=150n to=200n
meas tran icol   avg i(vcolio)    from=150n to=200n
meas tran isense avg i(vsense)    from=150n to=200n
meas tran icolctl avg i(vcolctl)  from=150n to=200n
meas tran ictrl  avg i(vctrl)     from=150n to=200n
let array_ua    = -(iarray + ibl)*1e6
let rowdec_ua   = -irow*1e6
let pulsegen_ua = -ipulse*1e6
let colio_ua    = -icol*16e6
let sense_ua    = -isense*16e6
let colctl_ua   = -icolctl*1e6
let ctrl_ua     = -ictrl*1e6
let total_ua    = array_ua + rowdec_ua + pulsegen_ua + colio_ua + sense_ua + colctl_ua + ctrl_ua
echo "leak_array_ua = $&array_ua"
echo "leak_rowdec_ua = $&rowdec_ua"
echo "leak_pulsegen_ua = $&pulsegen_ua"
echo "leak_colio16_ua = $&colio_ua"
echo "leak_sense16_ua = $&sense_ua"
echo "leak_colctl_ua = $&colctl_ua"
echo "leak_ctrl_ua = $&ctrl_ua"
echo "leak_blocks_ua = $&total_ua"
.endc
.end
