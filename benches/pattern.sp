GWARM pattern bench, checkerboard and inverse at 100 MHz
* ------------------------------------------------------------------------------
* pattern.sp  whole-macro checkerboard write and read-back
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
.param cycles = 64
.csparam vref   = {vdd}
.csparam period = {tcyc}
.csparam first  = {tfirst}
.csparam tstop  = {tfirst + cycles*tcyc}

* ------------------------------------------------------------------ supplies
vdd  VDD   0 {vdd}
vss  VSS   0 0
vio  VDDIO 0 {vdd}

* ------------------------------------------------------------------ sequence
* Cycle n rises at tfirst + n*tcyc. Cycles 0-15 write the checkerboard to
* every word. Cycles 16-47 take the words in turn, reading word w in cycle
* 16+2w and writing its inverse in cycle 17+2w, and cycles 48-63 read the
* sixteen inverse words. Two addresses of equal parity that reach one row
* then read back the inverse of the earlier word, which the plain
* checkerboard order cannot show. Inputs change at the falling edge of CLK.
vclk  clk_s 0 pulse(0 {vdd} {tfirst} {edge} {edge} {tcyc/2-edge} {tcyc})
vrst  rst_s 0 pwl(0 0 {tfirst-1n} 0 {tfirst-1n+edge} {vdd})
vce   ce_s  0 {vdd}
vtrim trim_s 0 0

* write enable, every cycle to 15, then every odd cycle to 47
vwew  we_s  we_p  pwl(0 {vdd} {tfirst+16*tcyc-tsetup} {vdd} {tfirst+16*tcyc-tsetup+edge} 0)
vwep  we_p  0     pulse(0 {vdd} {tfirst+17*tcyc-tsetup} {edge} {edge} {tcyc-edge} {2*tcyc} 16)

* address, a sum of three pulse trains: the address counts once a cycle in
* cycles 0-15 and 48-63, and once every two cycles in cycles 16-47
va0w  a0_s  a0_w  pulse(0 {vdd} {tfirst+1*tcyc-tsetup}  {edge} {edge} {1*tcyc-edge}  {2*tcyc}  8)
va0p  a0_w  a0_p  pulse(0 {vdd} {tfirst+18*tcyc-tsetup} {edge} {edge} {2*tcyc-edge}  {4*tcyc}  8)
va0r  a0_p  0     pulse(0 {vdd} {tfirst+49*tcyc-tsetup} {edge} {edge} {1*tcyc-edge}  {2*tcyc}  8)
va1w  a1_s  a1_w  pulse(0 {vdd} {tfirst+2*tcyc-tsetup}  {edge} {edge} {2*tcyc-edge}  {4*tcyc}  4)
va1p  a1_w  a1_p  pulse(0 {vdd} {tfirst+20*tcyc-tsetup} {edge} {edge} {4*tcyc-edge}  {8*tcyc}  4)
va1r  a1_p  0     pulse(0 {vdd} {tfirst+50*tcyc-tsetup} {edge} {edge} {2*tcyc-edge}  {4*tcyc}  4)
va2w  a2_s  a2_w  pulse(0 {vdd} {tfirst+4*tcyc-tsetup}  {edge} {edge} {4*tcyc-edge}  {8*tcyc}  2)
va2p  a2_w  a2_p  pulse(0 {vdd} {tfirst+24*tcyc-tsetup} {edge} {edge} {8*tcyc-edge}  {16*tcyc} 2)
va2r  a2_p  0     pulse(0 {vdd} {tfirst+52*tcyc-tsetup} {edge} {edge} {4*tcyc-edge}  {8*tcyc}  2)
va3w  a3_s  a3_w  pulse(0 {vdd} {tfirst+8*tcyc-tsetup}  {edge} {edge} {8*tcyc-edge}  {16*tcyc} 1)
va3p  a3_w  a3_p  pulse(0 {vdd} {tfirst+32*tcyc-tsetup} {edge} {edge} {16*tcyc-edge} {32*tcyc} 1)
va3r  a3_p  0     pulse(0 {vdd} {tfirst+56*tcyc-tsetup} {edge} {edge} {8*tcyc-edge}  {16*tcyc} 1)

* inverse data from the first inverse write on
vinv  inv_s 0 pwl(0 0 {tfirst+17*tcyc-tsetup} 0 {tfirst+17*tcyc-tsetup+edge} {vdd})

* write data
* The checkerboard bit is column parity xor A0, inverted from cycle 17 on.
* The source is a product of ramps that never share an edge time, so each
* data edge is a clean 50 ps ramp.
bcb   cb_s  0 v = v(a0_s) + v(inv_s) - 2*v(a0_s)*v(inv_s)/{vdd}
bcbn  cbn_s 0 v = {vdd} - v(cb_s)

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
xbd0  D0  cb_s  VDDIO VSS sg13g2_buf_2
xbd1  D1  cbn_s VDDIO VSS sg13g2_buf_2
xbd2  D2  cb_s  VDDIO VSS sg13g2_buf_2
xbd3  D3  cbn_s VDDIO VSS sg13g2_buf_2
xbd4  D4  cb_s  VDDIO VSS sg13g2_buf_2
xbd5  D5  cbn_s VDDIO VSS sg13g2_buf_2
xbd6  D6  cb_s  VDDIO VSS sg13g2_buf_2
xbd7  D7  cbn_s VDDIO VSS sg13g2_buf_2
xbd8  D8  cb_s  VDDIO VSS sg13g2_buf_2
xbd9  D9  cbn_s VDDIO VSS sg13g2_buf_2
xbd10 D10 cb_s  VDDIO VSS sg13g2_buf_2
xbd11 D11 cbn_s VDDIO VSS sg13g2_buf_2
xbd12 D12 cb_s  VDDIO VSS sg13g2_buf_2
xbd13 D13 cbn_s VDDIO VSS sg13g2_buf_2
xbd14 D14 cb_s  VDDIO VSS sg13g2_buf_2
xbd15 D15 cbn_s VDDIO VSS sg13g2_buf_2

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

.save v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) 

* ------------------------------------------------------------------ measures
.control
* A largest step of 1 ns let the run at ss stop with 'timestep too small'
* in the CLK pin driver once the column cells were extracted.
tran 100p $&tstop 0 0.5n uic

* Q is sampled 2 ns before each following edge. A bit is correct when it
* sits within 20% of the expected rail. The even cycles 16 to 46 read word
* (n-16)/2 as written, and cycles 48-63 read word n-48 inverted.
let correct = 0
let n = 16
while n < 64
  if n < 48
    let w = (n - 16)/2
    let inverted = 0
  else
    let w = n - 48
    let inverted = 1
  end
  let tsample = first + n*period + period - 2e-9
  foreach col 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let c = $col
    let bit = (c + w - 2*floor((c + w)/2))
    if inverted eq 1
      let bit = 1 - bit
    end
    let qv = 0.5*vref
    meas tran qv find v(Q$col) at=$&tsample
    let good = 0
    if bit eq 1
      if qv gt 0.8*vref
        let good = 1
      end
    else
      if qv lt 0.2*vref
        let good = 1
      end
    end
    let correct = correct + good
  end
  if n < 48
    let n = n + 2
  else
    let n = n + 1
  end
end

echo "bits_correct = $&correct"
.endc
.end
