GWARM read bench, critical word read as 1 and as 0
* ------------------------------------------------------------------------------
* read.sp  access time and bit-line differential, word 15
* ------------------------------------------------------------------------------
.include build/xschem/gwarm_bitcell.spice
.include build/xschem/gwarm_rowdec.spice
.include build/xschem/gwarm_pulsegen.spice
.include build/xschem/gwarm_colctl.spice
.include build/xschem/gwarm_colio.spice
.include build/xschem/gwarm_sense.spice
.include macro/gwarm_array.spice
.include build/rtl/gwarm_ctrl.spice

.param tcyc   = 10n
.param tfirst = 3n
.param tsetup = {tcyc/2}
.param edge   = 50p
.csparam vref   = {vdd}
.csparam period = {tcyc}
.csparam first  = {tfirst}
.csparam tstop  = {tfirst + 4*tcyc}

* ------------------------------------------------------------------ supplies
vdd  VDD   0 {vdd}
vss  VSS   0 0
vio  VDDIO 0 {vdd}

* ------------------------------------------------------------------ sequence
* Word 15 throughout, which the initial state holds at 0 and reset leaves
* Q at 0. Cycle 0 writes 1, cycle 1 reads it, cycle 2 writes 0 and cycle 3
* reads it, so Q moves at both measured reads and must hold through the
* writes before them.
vclk  clk_s 0 pulse(0 {vdd} {tfirst} {edge} {edge} {tcyc/2-edge} {tcyc})
vrst  rst_s 0 pwl(0 0 {tfirst-1n} 0 {tfirst-1n+edge} {vdd})
vce   ce_s  0 {vdd}
vwe   we_s  0 pulse({vdd} 0 {tfirst+tcyc-tsetup} {edge} {edge} {tcyc-edge} {2*tcyc})
va0   a0_s  0 {vdd}
va1   a1_s  0 {vdd}
va2   a2_s  0 {vdd}
va3   a3_s  0 {vdd}
vtrim trim_s 0 0
vdat  dat_s 0 pwl(0 {vdd} {tfirst+2*tcyc-tsetup} {vdd} {tfirst+2*tcyc-tsetup+edge} 0)

* pin drivers on their own supply
xbclk CLK   clk_s  VDDIO VSS sg13g2_buf_8
xbrst RST_N rst_s  VDDIO VSS sg13g2_buf_2
xbce  CE    ce_s   VDDIO VSS sg13g2_buf_2
xbwe  WE    we_s   VDDIO VSS sg13g2_buf_2
xba0  A0    a0_s   VDDIO VSS sg13g2_buf_2
xba1  A1    a1_s   VDDIO VSS sg13g2_buf_2
xba2  A2    a2_s   VDDIO VSS sg13g2_buf_2
xba3  A3    a3_s   VDDIO VSS sg13g2_buf_2
xbt0  TRIM0 trim_s VDDIO VSS sg13g2_buf_2
xbt1  TRIM1 trim_s VDDIO VSS sg13g2_buf_2
xbd0  D0  dat_s VDDIO VSS sg13g2_buf_2
xbd1  D1  dat_s VDDIO VSS sg13g2_buf_2
xbd2  D2  dat_s VDDIO VSS sg13g2_buf_2
xbd3  D3  dat_s VDDIO VSS sg13g2_buf_2
xbd4  D4  dat_s VDDIO VSS sg13g2_buf_2
xbd5  D5  dat_s VDDIO VSS sg13g2_buf_2
xbd6  D6  dat_s VDDIO VSS sg13g2_buf_2
xbd7  D7  dat_s VDDIO VSS sg13g2_buf_2
xbd8  D8  dat_s VDDIO VSS sg13g2_buf_2
xbd9  D9  dat_s VDDIO VSS sg13g2_buf_2
xbd10 D10 dat_s VDDIO VSS sg13g2_buf_2
xbd11 D11 dat_s VDDIO VSS sg13g2_buf_2
xbd12 D12 dat_s VDDIO VSS sg13g2_buf_2
xbd13 D13 dat_s VDDIO VSS sg13g2_buf_2
xbd14 D14 dat_s VDDIO VSS sg13g2_buf_2
xbd15 D15 dat_s VDDIO VSS sg13g2_buf_2

* ------------------------------------------------------------------ macro
.include macro/gwarm_wiring.spice
.include macro/gwarm_array_ic.spice

* output loads, a gate input and wire
xlq0  ql0  Q0  VDDIO VSS sg13g2_inv_1
xcq0  Q0  VSS cparasitic C=10f
xlq1  ql1  Q1  VDDIO VSS sg13g2_inv_1
xcq1  Q1  VSS cparasitic C=10f
xlq2  ql2  Q2  VDDIO VSS sg13g2_inv_1
xcq2  Q2  VSS cparasitic C=10f
xlq3  ql3  Q3  VDDIO VSS sg13g2_inv_1
xcq3  Q3  VSS cparasitic C=10f
xlq4  ql4  Q4  VDDIO VSS sg13g2_inv_1
xcq4  Q4  VSS cparasitic C=10f
xlq5  ql5  Q5  VDDIO VSS sg13g2_inv_1
xcq5  Q5  VSS cparasitic C=10f
xlq6  ql6  Q6  VDDIO VSS sg13g2_inv_1
xcq6  Q6  VSS cparasitic C=10f
xlq7  ql7  Q7  VDDIO VSS sg13g2_inv_1
xcq7  Q7  VSS cparasitic C=10f
xlq8  ql8  Q8  VDDIO VSS sg13g2_inv_1
xcq8  Q8  VSS cparasitic C=10f
xlq9  ql9  Q9  VDDIO VSS sg13g2_inv_1
xcq9  Q9  VSS cparasitic C=10f
xlq10 ql10 Q10 VDDIO VSS sg13g2_inv_1
xcq10 Q10 VSS cparasitic C=10f
xlq11 ql11 Q11 VDDIO VSS sg13g2_inv_1
xcq11 Q11 VSS cparasitic C=10f
xlq12 ql12 Q12 VDDIO VSS sg13g2_inv_1
xcq12 Q12 VSS cparasitic C=10f
xlq13 ql13 Q13 VDDIO VSS sg13g2_inv_1
xcq13 Q13 VSS cparasitic C=10f
xlq14 ql14 Q14 VDDIO VSS sg13g2_inv_1
xcq14 Q14 VSS cparasitic C=10f
xlq15 ql15 Q15 VDDIO VSS sg13g2_inv_1
xcq15 Q15 VSS cparasitic C=10f

.save v(CLK) v(WL15) v(SAE) v(ISOG) v(BL15) v(BLB15) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) 

* ------------------------------------------------------------------ measures
.control
tran 100p $&tstop 0 1n uic

* waveforms of word 15 for the datasheet
set wr_singlescale
set wr_vecnames
wrdata read_waves.dat v(CLK) v(WL15) v(SAE) v(BL15) v(BLB15) v(Q15)

let vhalf = 0.5*vref
let ok = 1

* A failed check withholds t_access_ns and leaves the run standing, so that
* the bit-line differential of a read that went wrong is still printed.
* Q must hold 0 through the write of cycle 0 and 1 through the write of cycle 2
let t0 = first
let t2 = first + 2*period
let t0e = t0 + period
let t2e = t2 + period
meas tran qlo_max max v(Q15) from=$&t0 to=$&t0e
meas tran qhi_min min v(Q15) from=$&t2 to=$&t2e
if qlo_max gt 0.2*vref
  echo "read check failed: Q followed the write of 1"
  let ok = 0
end
if qhi_min lt 0.8*vref
  echo "read check failed: Q followed the write of 0"
  let ok = 0
end

* every bit of the word read back
let t1s = first + 2*period - 2e-9
let t3s = first + 4*period - 2e-9
foreach col 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let qv = vhalf
  meas tran qv find v(Q$col) at=$&t1s
  if qv lt 0.8*vref
    echo "read check failed: bit $col read 1 wrong"
    let ok = 0
  end
  let qv = vhalf
  meas tran qv find v(Q$col) at=$&t3s
  if qv gt 0.2*vref
    echo "read check failed: bit $col read 0 wrong"
    let ok = 0
  end
end

* access times from the CLK pin to Q15
let tck1 = first + 1*period
let tck3 = first + 3*period
let tq1 = -1
let tq0 = -1
meas tran tq1 when v(Q15)=vhalf rise=1 from=$&tck1
meas tran tq0 when v(Q15)=vhalf fall=1 from=$&tck3
let tck1e = tck1 - 1e-9
let tck3e = tck3 - 1e-9
let tc1 = -1
let tc0 = -1
meas tran tc1 when v(CLK)=vhalf rise=1 from=$&tck1e
meas tran tc0 when v(CLK)=vhalf rise=1 from=$&tck3e
if tq1 lt 0
  let ok = 0
end
if tq0 lt 0
  let ok = 0
end
if (tc1 lt 0) or (tc0 lt 0)
  echo "read check failed: a CLK edge of a measured read is missing"
  let ok = 0
end

* bit-line differential as SAE crosses half supply
let ts1 = -1
let ts0 = -1
meas tran ts1 when v(SAE)=vhalf rise=1 from=$&tck1
meas tran ts0 when v(SAE)=vhalf rise=1 from=$&tck3
let dbl = v(BL15) - v(BLB15)
let dv1 = -1
let dvr0 = 1
meas tran dv1 find dbl at=$&ts1
meas tran dvr0 find dbl at=$&ts0
let dv0 = -dvr0
let dvmin = dv1*1e3
if dv0 lt dv1
  let dvmin = dv0*1e3
end
if ts1 gt 0
  if ts0 gt 0
    echo "dv_bl_mv = $&dvmin"
  end
end

* isolation lead within each read cycle
* Each edge is timed where its devices switch: ISOG at 80% of the supply,
* where the isolation PMOS is off, and SAE at 20%, where the latch tail
* starts to conduct. Half supply would flatter the lead, because the SAE
* edge is slower than the ISOG edge.
let tck2 = first + 2*period
let v_iso = 0.8*vref
let v_tail = 0.2*vref
let ti1 = -1
let ti0 = -1
let tt1 = -1
let tt0 = -1
meas tran ti1 when v(ISOG)=v_iso rise=1 from=$&tck1 to=$&tck2
meas tran ti0 when v(ISOG)=v_iso rise=1 from=$&tck3 to=$&tstop
meas tran tt1 when v(SAE)=v_tail rise=1 from=$&tck1 to=$&tck2
meas tran tt0 when v(SAE)=v_tail rise=1 from=$&tck3 to=$&tstop
if (tt1 gt 0) and (tt0 gt 0) and (ti1 gt 0) and (ti0 gt 0)
  let lead1 = (tt1 - ti1)*1e12
  let lead0 = (tt0 - ti0)*1e12
  let lead = lead1
  if lead0 lt lead1
    let lead = lead0
  end
  echo "isolation_lead_ps = $&lead"
else
  echo "read check failed: an SAE or ISOG edge is missing, isolation lead withheld"
end

if ok eq 1
  let ta1 = (tq1 - tc1)*1e9
  let ta0 = (tq0 - tc0)*1e9
  let ta = ta1
  if ta0 gt ta1
    let ta = ta0
  end
  echo "t_access_rise_ns = $&ta1"
  echo "t_access_fall_ns = $&ta0"
  echo "t_access_ns = $&ta"
end
.endc
.end
