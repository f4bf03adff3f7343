GWARM power bench, alternating writes and reads at 100 MHz
* ------------------------------------------------------------------------------
* power.sp  active supply power, alternating write and read
* ------------------------------------------------------------------------------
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
.csparam tstop  = {tfirst + 12*tcyc}

* ------------------------------------------------------------------ supplies
vdd  VDD   0 {vdd}
vss  VSS   0 0
vio  VDDIO 0 {vdd}

* ------------------------------------------------------------------ sequence
* Even cycles write word n/2 and odd cycles read it back. The written word is
* a checkerboard whose phase follows the address, so every write flips half
* the bit lines and every read moves Q.
vclk  clk_s 0 pulse(0 {vdd} {tfirst} {edge} {edge} {tcyc/2-edge} {tcyc})
vrst  rst_s 0 pwl(0 0 {tfirst-1n} 0 {tfirst-1n+edge} {vdd})
vce   ce_s  0 {vdd}
vwe   we_s  0 pulse({vdd} 0 {tfirst+tcyc-tsetup} {edge} {edge} {tcyc-edge} {2*tcyc})
va0   a0_s  0 pulse(0 {vdd} {tfirst+2*tcyc-tsetup} {edge} {edge} {2*tcyc-edge} {4*tcyc})
va1   a1_s  0 pulse(0 {vdd} {tfirst+4*tcyc-tsetup} {edge} {edge} {4*tcyc-edge} {8*tcyc})
va2   a2_s  0 pulse(0 {vdd} {tfirst+8*tcyc-tsetup} {edge} {edge} {8*tcyc-edge} {16*tcyc})
va3   a3_s  0 0
vtrim trim_s 0 0
vdev  dev_s  0 pulse(0 {vdd} {tfirst+2*tcyc-tsetup} {edge} {edge} {2*tcyc-edge} {4*tcyc})
vdodd dodd_s 0 pulse({vdd} 0 {tfirst+2*tcyc-tsetup} {edge} {edge} {2*tcyc-edge} {4*tcyc})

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
xbd0  D0  dev_s  VDDIO VSS sg13g2_buf_2
xbd1  D1  dodd_s VDDIO VSS sg13g2_buf_2
xbd2  D2  dev_s  VDDIO VSS sg13g2_buf_2
xbd3  D3  dodd_s VDDIO VSS sg13g2_buf_2
xbd4  D4  dev_s  VDDIO VSS sg13g2_buf_2
xbd5  D5  dodd_s VDDIO VSS sg13g2_buf_2
xbd6  D6  dev_s  VDDIO VSS sg13g2_buf_2
xbd7  D7  dodd_s VDDIO VSS sg13g2_buf_2
xbd8  D8  dev_s  VDDIO VSS sg13g2_buf_2
xbd9  D9  dodd_s VDDIO VSS sg13g2_buf_2
xbd10 D10 dev_s  VDDIO VSS sg13g2_buf_2
xbd11 D11 dodd_s VDDIO VSS sg13g2_buf_2
xbd12 D12 dev_s  VDDIO VSS sg13g2_buf_2
xbd13 D13 dodd_s VDDIO VSS sg13g2_buf_2
xbd14 D14 dev_s  VDDIO VSS sg13g2_buf_2
xbd15 D15 dodd_s VDDIO VSS sg13g2_buf_2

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

.save i(vdd)

* ------------------------------------------------------------------ measures
.control
tran 100p $&tstop 0 1n uic

* ten whole cycles after the first write and read
let tfrom = first + 2*period
let tto = first + 12*period
let iavg = 0
meas tran iavg avg i(vdd) from=$&tfrom to=$&tto
let pmw = -iavg*vref*1e3
if iavg lt 0
  echo "p_active_mw = $&pmw"
else
  echo "error: no supply current was measured"
end
.endc
.end
