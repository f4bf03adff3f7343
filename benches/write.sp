GWARM write bench, critical cell written through the macro wiring
* ------------------------------------------------------------------------------
* write.sp  dynamic write margin of the critical cell
* ------------------------------------------------------------------------------
.include build/xschem/gwarm_bitcell.spice
.include build/xschem/gwarm_rowdec.spice
.include build/xschem/gwarm_pulsegen.spice
.include build/xschem/gwarm_colctl.spice
.include build/xschem/gwarm_colio.spice
.include build/xschem/gwarm_sense.spice
.include macro/gwarm_array.spice
.include build/rtl/gwarm_ctrl.spice

.param tclk   = 1n
.param tin    = 0.2n
.param edge   = 50p
.csparam vref  = {vdd}
.csparam tedge = {tclk}
.csparam tstop = {tclk + 2.3n}

* data pattern, the least margin of the four at sf, -40 C, 1.08 V
.param data_cell = 1
.param data_rest = 0
.csparam pattern_cell = {data_cell}
.csparam pattern_rest = {data_rest}

* ------------------------------------------------------------------ supplies
vdd  VDD   0 {vdd}
vss  VSS   0 0
vio  VDDIO 0 {vdd}

* ------------------------------------------------------------------ sequence
* Reset, then every input moves from the opposite value to its write value
* at tin, and the write of word 15 is the rising CLK edge at tclk. The
* data-in latches are transparent until then. A whole 10 ns cycle ahead,
* with the inputs moving 0.2 ns after its rising edge, gave the same margin
* within 1 ps at sf, -40 C, 1.08 V.
vclk  clk_s 0 pwl(0 0 {tclk} 0 {tclk+edge} {vdd})
vrst  rst_s 0 pwl(0 0 {tin} 0 {tin+edge} {vdd})
vin   in_s  0 pwl(0 0 {tin} 0 {tin+edge} {vdd})
vtrim trim_s 0 0
vdc   dc_s  0 pwl(0 {(1-data_cell)*vdd} {tin} {(1-data_cell)*vdd} {tin+edge} {data_cell*vdd})
vdr   dr_s  0 pwl(0 {(1-data_rest)*vdd} {tin} {(1-data_rest)*vdd} {tin+edge} {data_rest*vdd})

* pin drivers on their own supply
xbclk CLK   clk_s  VDDIO VSS sg13g2_buf_8
xbrst RST_N rst_s  VDDIO VSS sg13g2_buf_2
xbce  CE    in_s   VDDIO VSS sg13g2_buf_2
xbwe  WE    in_s   VDDIO VSS sg13g2_buf_2
xba0  A0    in_s   VDDIO VSS sg13g2_buf_2
xba1  A1    in_s   VDDIO VSS sg13g2_buf_2
xba2  A2    in_s   VDDIO VSS sg13g2_buf_2
xba3  A3    in_s   VDDIO VSS sg13g2_buf_2
xbt0  TRIM0 trim_s VDDIO VSS sg13g2_buf_2
xbt1  TRIM1 trim_s VDDIO VSS sg13g2_buf_2
xbd0  D0  dr_s VDDIO VSS sg13g2_buf_2
xbd1  D1  dr_s VDDIO VSS sg13g2_buf_2
xbd2  D2  dr_s VDDIO VSS sg13g2_buf_2
xbd3  D3  dr_s VDDIO VSS sg13g2_buf_2
xbd4  D4  dr_s VDDIO VSS sg13g2_buf_2
xbd5  D5  dr_s VDDIO VSS sg13g2_buf_2
xbd6  D6  dr_s VDDIO VSS sg13g2_buf_2
xbd7  D7  dr_s VDDIO VSS sg13g2_buf_2
xbd8  D8  dr_s VDDIO VSS sg13g2_buf_2
xbd9  D9  dr_s VDDIO VSS sg13g2_buf_2
xbd10 D10 dr_s VDDIO VSS sg13g2_buf_2
xbd11 D11 dr_s VDDIO VSS sg13g2_buf_2
xbd12 D12 dr_s VDDIO VSS sg13g2_buf_2
xbd13 D13 dr_s VDDIO VSS sg13g2_buf_2
xbd14 D14 dr_s VDDIO VSS sg13g2_buf_2
xbd15 D15 dc_s VDDIO VSS sg13g2_buf_2

* ------------------------------------------------------------------ macro
.include macro/gwarm_wiring.spice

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

* every cell of row 15 starts opposite to the data written into it
.include macro/gwarm_array_ic_write.spice

.save v(WL15) v(BL15) v(BLB15) v(xarray.xcell_15_15.q) v(xarray.xcell_15_15.qb)

* ------------------------------------------------------------------ measures
.control
if (pattern_cell ne 0 & pattern_cell ne 1) | (pattern_rest ne 0 & pattern_rest ne 1)
  echo "error: data_cell and data_rest must each be 0 or 1"
  quit 1
end
echo "pattern_data_cell = $&pattern_cell"
echo "pattern_data_rest = $&pattern_rest"

* A 12.5 ps largest step reads the nominal margin at sf 2.0 ps above a
* 2.5 ps step, where 10 ps reads 1.3 ps and 20 ps 4.6 ps above it.
tran 10p $&tstop 0 12.5p uic
let vhalf = 0.5*vref
let vrise = 0.7*vref
let twlr = -1
let twlf = -1
let tflip = -1
meas tran twlr when v(WL15)=vhalf rise=1 from=$&tedge
meas tran twlf when v(WL15)=vhalf fall=1 from=$&tedge

* the node that rises is q for a 1 and qb for a 0
if pattern_cell eq 1
  meas tran tflip when v(xarray.xcell_15_15.q)=vrise rise=1 from=$&tedge
else
  meas tran tflip when v(xarray.xcell_15_15.qb)=vrise rise=1 from=$&tedge
end
if (twlr < 0) | (twlf < 0)
  echo "error: the word line did not rise and fall after the write edge"
  quit 1
end

* bit line low ahead of the word line
* The word line is taken at 30% of the supply, about where the access
* devices start to conduct, and the bit line that the data pulls down at 20%.
let vopen = 0.3*vref
let vlow = 0.2*vref
let twlo = -1
let tbll = -1
meas tran twlo when v(WL15)=vopen rise=1 from=$&tedge
if pattern_cell eq 1
  meas tran tbll when v(BLB15)=vlow fall=1 from=$&tedge
else
  meas tran tbll when v(BL15)=vlow fall=1 from=$&tedge
end
if (twlo < 0) | (tbll < 0)
  echo "error: the word line never opened or the bit line never fell"
  quit 1
end
let lead = (twlo - tbll)*1e12
echo "bl_lead_ps = $&lead"
if tflip < 0
  let wm = (twlf - tstop)*1e12
  echo "flipped = 0"
  echo "unwritten = 1"
else
  let wm = (twlf - tflip)*1e12
  echo "flipped = 1"
  echo "unwritten = 0"
end
let pulse = (twlf - twlr)*1e12
echo "wm_ps = $&wm"
echo "wl_pulse_ps = $&pulse"
.endc
.end
