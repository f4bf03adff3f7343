GWARM model bench, sequencer and pulse generator at each trim code
* ------------------------------------------------------------------------------
* ctrl.sp  clock to START, DONE to START and the trim-code pulses
* ------------------------------------------------------------------------------
.include build/xschem/gwarm_rowdec.spice
.include build/xschem/gwarm_pulsegen.spice
.include build/xschem/gwarm_colctl.spice
.include build/xschem/gwarm_colio.spice
.include build/rtl/gwarm_ctrl.spice

.param tcyc   = 5n
.param tfirst = 2n
.param edge   = 50p
.csparam vref   = {vdd}
.csparam period = {tcyc}
.csparam first  = {tfirst}
.csparam tstop  = {tfirst + 4*tcyc}

* ------------------------------------------------------------------ supplies
vdd  VDD   0 {vdd}
vss  VSS   0 0
vio  VDDIO 0 {vdd}

* ------------------------------------------------------------------ stimulus
* Four reads of word 15 at trim codes 0, 1, 2 and 3. The pins are driven as
* in the macro benches, and DONE from the pulse generator ends each cycle.
vclk  clk_s  0 pulse(0 {vdd} {tfirst} {edge} {edge} {tcyc/2-edge} {tcyc})
vrst  rst_s  0 pwl(0 0 {tfirst-1n} 0 {tfirst-1n+edge} {vdd})
vt0   t0_s   0 pulse(0 {vdd} {tfirst+tcyc-2n} {edge} {edge} {tcyc-edge} {2*tcyc})
vt1   t1_s   0 pulse(0 {vdd} {tfirst+2*tcyc-2n} {edge} {edge} {2*tcyc-edge} {4*tcyc})
vhi   hi_s   0 {vdd}
vlo   lo_s   0 0

xbclk CLK   clk_s VDDIO VSS sg13g2_buf_8
xbrst RST_N rst_s VDDIO VSS sg13g2_buf_2
xbce  CE    hi_s  VDDIO VSS sg13g2_buf_2
xbwe  WE    lo_s  VDDIO VSS sg13g2_buf_2
xba0  A0    hi_s  VDDIO VSS sg13g2_buf_2
xba1  A1    hi_s  VDDIO VSS sg13g2_buf_2
xba2  A2    hi_s  VDDIO VSS sg13g2_buf_2
xba3  A3    hi_s  VDDIO VSS sg13g2_buf_2
xbt0  TRIM0 t0_s  VDDIO VSS sg13g2_buf_2
xbt1  TRIM1 t1_s  VDDIO VSS sg13g2_buf_2
xbd0  D0  lo_s VDDIO VSS sg13g2_buf_2
xbd1  D1  lo_s VDDIO VSS sg13g2_buf_2
xbd2  D2  lo_s VDDIO VSS sg13g2_buf_2
xbd3  D3  lo_s VDDIO VSS sg13g2_buf_2
xbd4  D4  lo_s VDDIO VSS sg13g2_buf_2
xbd5  D5  lo_s VDDIO VSS sg13g2_buf_2
xbd6  D6  lo_s VDDIO VSS sg13g2_buf_2
xbd7  D7  lo_s VDDIO VSS sg13g2_buf_2
xbd8  D8  lo_s VDDIO VSS sg13g2_buf_2
xbd9  D9  lo_s VDDIO VSS sg13g2_buf_2
xbd10 D10 lo_s VDDIO VSS sg13g2_buf_2
xbd11 D11 lo_s VDDIO VSS sg13g2_buf_2
xbd12 D12 lo_s VDDIO VSS sg13g2_buf_2
xbd13 D13 lo_s VDDIO VSS sg13g2_buf_2
xbd14 D14 lo_s VDDIO VSS sg13g2_buf_2
xbd15 D15 lo_s VDDIO VSS sg13g2_buf_2

* ------------------------------------------------------------------ blocks
* The sequencer drives its loads in the macro: the pulse generator, the row
* decoder, the column control and the sixteen column cells. The bit lines
* carry a wire and junction estimate in place of the array.
xctrl CLK RST_N CE WE A0 A1 A2 A3 DONE START RD PCH_N WDE AQ0 AQ1 AQ2 AQ3 VDD VSS gwarm_ctrl
xpulse START RD TRIM0 TRIM1 WLEN SAE ISOE DONE VDD VSS gwarm_pulsegen
xrowdec AQ0 AQ1 AQ2 AQ3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10
+ WL11 WL12 WL13 WL14 WL15 VDD VSS gwarm_rowdec
xcolctl PCH_N WDE ISOE CLK PCL WENB WEN ISOG CKB VDD VSS gwarm_colctl
xcolio_0  BL0  BLB0  PCL WEN WENB WDE CLK CKB D0  VDD VSS gwarm_colio
xcolio_1  BL1  BLB1  PCL WEN WENB WDE CLK CKB D1  VDD VSS gwarm_colio
xcolio_2  BL2  BLB2  PCL WEN WENB WDE CLK CKB D2  VDD VSS gwarm_colio
xcolio_3  BL3  BLB3  PCL WEN WENB WDE CLK CKB D3  VDD VSS gwarm_colio
xcolio_4  BL4  BLB4  PCL WEN WENB WDE CLK CKB D4  VDD VSS gwarm_colio
xcolio_5  BL5  BLB5  PCL WEN WENB WDE CLK CKB D5  VDD VSS gwarm_colio
xcolio_6  BL6  BLB6  PCL WEN WENB WDE CLK CKB D6  VDD VSS gwarm_colio
xcolio_7  BL7  BLB7  PCL WEN WENB WDE CLK CKB D7  VDD VSS gwarm_colio
xcolio_8  BL8  BLB8  PCL WEN WENB WDE CLK CKB D8  VDD VSS gwarm_colio
xcolio_9  BL9  BLB9  PCL WEN WENB WDE CLK CKB D9  VDD VSS gwarm_colio
xcolio_10 BL10 BLB10 PCL WEN WENB WDE CLK CKB D10 VDD VSS gwarm_colio
xcolio_11 BL11 BLB11 PCL WEN WENB WDE CLK CKB D11 VDD VSS gwarm_colio
xcolio_12 BL12 BLB12 PCL WEN WENB WDE CLK CKB D12 VDD VSS gwarm_colio
xcolio_13 BL13 BLB13 PCL WEN WENB WDE CLK CKB D13 VDD VSS gwarm_colio
xcolio_14 BL14 BLB14 PCL WEN WENB WDE CLK CKB D14 VDD VSS gwarm_colio
xcolio_15 BL15 BLB15 PCL WEN WENB WDE CLK CKB D15 VDD VSS gwarm_colio
xcbl0  BL0  VSS cparasitic C=20f
xcblb0  BLB0  VSS cparasitic C=20f
xcbl1  BL1  VSS cparasitic C=20f
xcblb1  BLB1  VSS cparasitic C=20f
xcbl2  BL2  VSS cparasitic C=20f
xcblb2  BLB2  VSS cparasitic C=20f
xcbl3  BL3  VSS cparasitic C=20f
xcblb3  BLB3  VSS cparasitic C=20f
xcbl4  BL4  VSS cparasitic C=20f
xcblb4  BLB4  VSS cparasitic C=20f
xcbl5  BL5  VSS cparasitic C=20f
xcblb5  BLB5  VSS cparasitic C=20f
xcbl6  BL6  VSS cparasitic C=20f
xcblb6  BLB6  VSS cparasitic C=20f
xcbl7  BL7  VSS cparasitic C=20f
xcblb7  BLB7  VSS cparasitic C=20f
xcbl8  BL8  VSS cparasitic C=20f
xcblb8  BLB8  VSS cparasitic C=20f
xcbl9  BL9  VSS cparasitic C=20f
xcblb9  BLB9  VSS cparasitic C=20f
xcbl10 BL10 VSS cparasitic C=20f
xcblb10 BLB10 VSS cparasitic C=20f
xcbl11 BL11 VSS cparasitic C=20f
xcblb11 BLB11 VSS cparasitic C=20f
xcbl12 BL12 VSS cparasitic C=20f
xcblb12 BLB12 VSS cparasitic C=20f
xcbl13 BL13 VSS cparasitic C=20f
xcblb13 BLB13 VSS cparasitic C=20f
xcbl14 BL14 VSS cparasitic C=20f
xcblb14 BLB14 VSS cparasitic C=20f
xcbl15 BL15 VSS cparasitic C=20f
xcblb15 BLB15 VSS cparasitic C=20f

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

.option method=gear
.save v(CLK) v(START) v(WLEN) v(DONE)

* ------------------------------------------------------------------ events
* Each event is printed as a time in seconds, and -1 where it was not found.
.control
tran 10p $&tstop 0 20p uic
let vhalf = 0.5*vref
foreach code 0 1 2 3
  let tc = first + $code*period - 1e-9
  let t_clk = -1
  let t_start_rise = -1
  let t_wlen_rise = -1
  let t_wlen_fall = -1
  let t_done = -1
  let t_start_fall = -1
  meas tran t_clk when v(CLK)=vhalf rise=1 from=$&tc
  meas tran t_start_rise when v(START)=vhalf rise=1 from=$&tc
  meas tran t_wlen_rise when v(WLEN)=vhalf rise=1 from=$&tc
  meas tran t_wlen_fall when v(WLEN)=vhalf fall=1 from=$&tc
  meas tran t_done when v(DONE)=vhalf rise=1 from=$&tc
  meas tran t_start_fall when v(START)=vhalf fall=1 from=$&tc
  echo "c{$code}_clk = $&t_clk"
  echo "c{$code}_start_rise = $&t_start_rise"
  echo "c{$code}_wlen_rise = $&t_wlen_rise"
  echo "c{$code}_wlen_fall = $&t_wlen_fall"
  echo "c{$code}_done = $&t_done"
  echo "c{$code}_start_fall = $&t_start_fall"
end
.endc
.end
