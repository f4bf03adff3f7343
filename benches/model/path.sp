GWARM model bench, read path blocks at trim code 0
* ------------------------------------------------------------------------------
* path.sp  block delays of the read and write path
* ------------------------------------------------------------------------------
.include build/xschem/gwarm_bitcell.spice
.include build/xschem/gwarm_rowdec.spice
.include build/xschem/gwarm_pulsegen.spice
.include build/xschem/gwarm_colctl.spice
.include build/xschem/gwarm_colio.spice
.include build/xschem/gwarm_sense.spice
.include macro/gwarm_array.spice
.include build/rtl/gwarm_ctrl.spice

.param tcyc  = 5n
.param tfirst = 3n
.param tin   = 0.2n
.param edge  = 50p
.csparam vref   = {vdd}
.csparam period = {tcyc}
.csparam first  = {tfirst}
.csparam tstop  = {tfirst + 4*tcyc}

* ------------------------------------------------------------------ supplies
vdd  VDD   0 {vdd}
vss  VSS   0 0
vio  VDDIO 0 {vdd}

* ------------------------------------------------------------------ stimulus
* Word 15 at trim code 0. Cycle 0 writes 1, cycle 1 reads it, cycle 2 writes
* 0 and cycle 3 reads it, so Q rises in cycle 1 and falls in cycle 3. The
* sequencer drives START, PCH_N, WDE, RD and AQ as in the macro, and each
* block's delay is taken from its own input edge. WE moves tin after each
* rising CLK edge. The first edge comes 3 ns in, as in the read bench,
* because at ss an edge 1.5 ns in, with reset released 0.5 ns before it,
* started no write.
vrst  rst_s 0 pwl(0 0 {tfirst-1n} 0 {tfirst-1n+edge} {vdd})
vclk  clk_s 0 pulse(0 {vdd} {tfirst} {edge} {edge} {tcyc/2-edge} {tcyc})
vwe   we_s  0 pulse({vdd} 0 {tfirst+tin} {edge} {edge} {tcyc-edge} {2*tcyc})
vdat  dat_s 0 pwl(0 {vdd} {tfirst+2*tcyc-1n} {vdd} {tfirst+2*tcyc-1n+edge} 0)
vhi   hi_s  0 {vdd}
vlo   lo_s  0 0

xbrst RST_N rst_s VDDIO VSS sg13g2_buf_2
xbclk CLK   clk_s VDDIO VSS sg13g2_buf_8
xbce  CE    hi_s  VDDIO VSS sg13g2_buf_2
xbwe  WE    we_s  VDDIO VSS sg13g2_buf_2
xba0  A0    hi_s  VDDIO VSS sg13g2_buf_2
xba1  A1    hi_s  VDDIO VSS sg13g2_buf_2
xba2  A2    hi_s  VDDIO VSS sg13g2_buf_2
xba3  A3    hi_s  VDDIO VSS sg13g2_buf_2
xbt0  TRIM0 lo_s  VDDIO VSS sg13g2_buf_2
xbt1  TRIM1 lo_s  VDDIO VSS sg13g2_buf_2
xbd   DIN   dat_s VDDIO VSS sg13g2_buf_8

* ------------------------------------------------------------------ blocks
xctrl CLK RST_N CE WE A0 A1 A2 A3 DONE START RD PCH_N WDE AQ0 AQ1 AQ2 AQ3 VDD VSS gwarm_ctrl
xpulse START RD TRIM0 TRIM1 WLEN SAE ISOE DONE VDD VSS gwarm_pulsegen
xrowdec AQ0 AQ1 AQ2 AQ3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10
+ WL11 WL12 WL13 WL14 WL15 VDD VSS gwarm_rowdec
xarray WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0
+ BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14
+ BLB15 VDD VSS gwarm_array
xcolctl PCH_N WDE ISOE CLK PCL WENB WEN ISOG CKB VDD VSS gwarm_colctl
xcolio_0  BL0  BLB0  PCL WEN WENB WDE CLK CKB DIN VDD VSS gwarm_colio
xcolio_1  BL1  BLB1  PCL WEN WENB WDE CLK CKB DIN VDD VSS gwarm_colio
xcolio_2  BL2  BLB2  PCL WEN WENB WDE CLK CKB DIN VDD VSS gwarm_colio
xcolio_3  BL3  BLB3  PCL WEN WENB WDE CLK CKB DIN VDD VSS gwarm_colio
xcolio_4  BL4  BLB4  PCL WEN WENB WDE CLK CKB DIN VDD VSS gwarm_colio
xcolio_5  BL5  BLB5  PCL WEN WENB WDE CLK CKB DIN VDD VSS gwarm_colio
xcolio_6  BL6  BLB6  PCL WEN WENB WDE CLK CKB DIN VDD VSS gwarm_colio
xcolio_7  BL7  BLB7  PCL WEN WENB WDE CLK CKB DIN VDD VSS gwarm_colio
xcolio_8  BL8  BLB8  PCL WEN WENB WDE CLK CKB DIN VDD VSS gwarm_colio
xcolio_9  BL9  BLB9  PCL WEN WENB WDE CLK CKB DIN VDD VSS gwarm_colio
xcolio_10 BL10 BLB10 PCL WEN WENB WDE CLK CKB DIN VDD VSS gwarm_colio
xcolio_11 BL11 BLB11 PCL WEN WENB WDE CLK CKB DIN VDD VSS gwarm_colio
xcolio_12 BL12 BLB12 PCL WEN WENB WDE CLK CKB DIN VDD VSS gwarm_colio
xcolio_13 BL13 BLB13 PCL WEN WENB WDE CLK CKB DIN VDD VSS gwarm_colio
xcolio_14 BL14 BLB14 PCL WEN WENB WDE CLK CKB DIN VDD VSS gwarm_colio
xcolio_15 BL15 BLB15 PCL WEN WENB WDE CLK CKB DIN VDD VSS gwarm_colio
xsense_0  BL0  BLB0  SAE ISOG RST_N Q0  VDD VSS gwarm_sense
xsense_1  BL1  BLB1  SAE ISOG RST_N Q1  VDD VSS gwarm_sense
xsense_2  BL2  BLB2  SAE ISOG RST_N Q2  VDD VSS gwarm_sense
xsense_3  BL3  BLB3  SAE ISOG RST_N Q3  VDD VSS gwarm_sense
xsense_4  BL4  BLB4  SAE ISOG RST_N Q4  VDD VSS gwarm_sense
xsense_5  BL5  BLB5  SAE ISOG RST_N Q5  VDD VSS gwarm_sense
xsense_6  BL6  BLB6  SAE ISOG RST_N Q6  VDD VSS gwarm_sense
xsense_7  BL7  BLB7  SAE ISOG RST_N Q7  VDD VSS gwarm_sense
xsense_8  BL8  BLB8  SAE ISOG RST_N Q8  VDD VSS gwarm_sense
xsense_9  BL9  BLB9  SAE ISOG RST_N Q9  VDD VSS gwarm_sense
xsense_10 BL10 BLB10 SAE ISOG RST_N Q10 VDD VSS gwarm_sense
xsense_11 BL11 BLB11 SAE ISOG RST_N Q11 VDD VSS gwarm_sense
xsense_12 BL12 BLB12 SAE ISOG RST_N Q12 VDD VSS gwarm_sense
xsense_13 BL13 BLB13 SAE ISOG RST_N Q13 VDD VSS gwarm_sense
xsense_14 BL14 BLB14 SAE ISOG RST_N Q14 VDD VSS gwarm_sense
xsense_15 BL15 BLB15 SAE ISOG RST_N Q15 VDD VSS gwarm_sense

* control wire across the columns
xcw_pch_n PCH_N VSS cparasitic C=16f
xcw_wde   WDE   VSS cparasitic C=16f
xcw_sae   SAE   VSS cparasitic C=16f
xcw_clk   CLK   VSS cparasitic C=16f
xcw_wlen  WLEN  VSS cparasitic C=16f
xcw_pcl   PCL   VSS cparasitic C=16f
xcw_wenb  WENB  VSS cparasitic C=16f
xcw_wen   WEN   VSS cparasitic C=16f
xcw_isog  ISOG  VSS cparasitic C=16f
xcw_ckb   CKB   VSS cparasitic C=16f
xcw_isoe  ISOE  VSS cparasitic C=8f

* output loads, a gate input and wire, as in the macro benches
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

.include macro/gwarm_array_ic.spice

.option method=gear
.save v(START) v(WLEN) v(WL15) v(SAE) v(DONE) v(BL15) v(BLB15) v(Q15)
+ v(xarray.xcell_15_15.q) v(xarray.xcell_15_15.qb)

* ------------------------------------------------------------------ events
* Each event is printed as a time in seconds, and -1 where it was not found,
* so that the model bench sees every missing edge.
.control
tran 10p $&tstop 0 20p uic
let vhalf = 0.5*vref
let vrise = 0.7*vref

* writes: word line at the far cell, then the rising node at 70%
let m_w1_wl = -1
let m_w1_node = -1
let m_w0_wl = -1
let m_w0_node = -1
let t0 = first
let t2 = first + 2*period
meas tran m_w1_wl when v(WL15)=vhalf rise=1 from=$&t0
meas tran m_w1_node when v(xarray.xcell_15_15.q)=vrise rise=1 from=$&t0
meas tran m_w0_wl when v(WL15)=vhalf rise=1 from=$&t2
meas tran m_w0_node when v(xarray.xcell_15_15.qb)=vrise rise=1 from=$&t2
echo "w1_wl = $&m_w1_wl"
echo "w1_node = $&m_w1_node"
echo "w0_wl = $&m_w0_wl"
echo "w0_node = $&m_w0_node"

* precharge after the write of 0: START falls, BL15 back at 90%
let m_pre_start = -1
let m_pre_bl = -1
let vpre = 0.9*vref
meas tran m_pre_start when v(START)=vhalf fall=1 from=$&t2
meas tran m_pre_bl when v(BL15)=vpre rise=1 from=$&t2
echo "pre_start = $&m_pre_start"
echo "pre_bl = $&m_pre_bl"

* reads: Q rises in cycle 1 and falls in cycle 3
foreach cycle 1 3
  let tc = first + $cycle*period
  let t_start = -1
  let t_wlen_rise = -1
  let t_wlen_fall = -1
  let t_wl_rise = -1
  let t_wl_fall = -1
  let t_sae = -1
  let t_done = -1
  let t_q = -1
  let dv_sae = -1
  meas tran t_start when v(START)=vhalf rise=1 from=$&tc
  meas tran t_wlen_rise when v(WLEN)=vhalf rise=1 from=$&tc
  meas tran t_wlen_fall when v(WLEN)=vhalf fall=1 from=$&tc
  meas tran t_wl_rise when v(WL15)=vhalf rise=1 from=$&tc
  meas tran t_wl_fall when v(WL15)=vhalf fall=1 from=$&tc
  meas tran t_sae when v(SAE)=vhalf rise=1 from=$&tc
  meas tran t_done when v(DONE)=vhalf rise=1 from=$&tc
  if $cycle eq 1
    meas tran t_q when v(Q15)=vhalf rise=1 from=$&tc
  else
    meas tran t_q when v(Q15)=vhalf fall=1 from=$&tc
  end
  if t_sae gt 0
    let dbl = v(BL15) - v(BLB15)
    meas tran dv_sae find dbl at=$&t_sae
  end
  echo "r{$cycle}_start = $&t_start"
  echo "r{$cycle}_wlen_rise = $&t_wlen_rise"
  echo "r{$cycle}_wlen_fall = $&t_wlen_fall"
  echo "r{$cycle}_wl_rise = $&t_wl_rise"
  echo "r{$cycle}_wl_fall = $&t_wl_fall"
  echo "r{$cycle}_sae = $&t_sae"
  echo "r{$cycle}_done = $&t_done"
  echo "r{$cycle}_q = $&t_q"
  echo "r{$cycle}_dv = $&dv_sae"
end
.endc
.end
