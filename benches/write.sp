GWARM write bench, critical cell written against the other columns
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

.param tclk  = 0.9n
.param tend  = 5.4n
.param edge  = 50p
.csparam vref = {vdd}
.csparam tstop = {tend}

* data pattern, the least margin of the four at sf, -40 C, 1.08 V
.param data_cell = 0
.param data_rest = 1
.csparam pattern_cell = {data_cell}
.csparam pattern_rest = {data_rest}

* ------------------------------------------------------------------ supplies
vdd  VDD   0 {vdd}
vss  VSS   0 0
vio  VDDIO 0 {vdd}

* ------------------------------------------------------------------ stimulus
* Control lines that the sequencer drives in the macro come here from
* standard-cell buffers on their own supply.
vrst  rst_in  0 pwl(0 0 0.4n 0 {0.4n+edge} {vdd})
vclk  clk_in  0 pwl(0 0 tclk 0 {tclk+edge} {vdd})
vst   st_in   0 pwl(0 0 {tclk+100p} 0 {tclk+100p+edge} {vdd})
vhi   hi_in   0 {vdd}
vlo   lo_in   0 0
vdc   dc_in   0 {data_cell*vdd}
vdr   dr_in   0 {data_rest*vdd}

xbrst RST_N rst_in VDDIO VSS sg13g2_buf_2
xbclk CLK   clk_in VDDIO VSS sg13g2_buf_8
xbst  START st_in  VDDIO VSS sg13g2_buf_4
xbpch PCH_N st_in  VDDIO VSS sg13g2_buf_8
xbwde WDE   st_in  VDDIO VSS sg13g2_buf_8
xbrd  RD    lo_in  VDDIO VSS sg13g2_buf_2
xbt0  TRIM0 lo_in  VDDIO VSS sg13g2_buf_2
xbt1  TRIM1 lo_in  VDDIO VSS sg13g2_buf_2
xba0  AQ0   hi_in  VDDIO VSS sg13g2_buf_2
xba1  AQ1   hi_in  VDDIO VSS sg13g2_buf_2
xba2  AQ2   hi_in  VDDIO VSS sg13g2_buf_2
xba3  AQ3   hi_in  VDDIO VSS sg13g2_buf_2
xbdc  DCELL dc_in  VDDIO VSS sg13g2_buf_2
xbdr  DREST dr_in  VDDIO VSS sg13g2_buf_8

* ------------------------------------------------------------------ macro blocks
xpulse START RD TRIM0 TRIM1 WLEN SAE ISOE DONE VDD VSS gwarm_pulsegen
xrowdec AQ0 AQ1 AQ2 AQ3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10
+ WL11 WL12 WL13 WL14 WL15 VDD VSS gwarm_rowdec
xarray WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0
+ BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14
+ BLB15 VDD VSS gwarm_array
xcolctl PCH_N WDE ISOE CLK PCL WENB WEN ISOG CKB VDD VSS gwarm_colctl
xcolio_0  BL0  BLB0  PCL WEN WENB WDE CLK CKB DREST VDD VSS gwarm_colio
xcolio_1  BL1  BLB1  PCL WEN WENB WDE CLK CKB DREST VDD VSS gwarm_colio
xcolio_2  BL2  BLB2  PCL WEN WENB WDE CLK CKB DREST VDD VSS gwarm_colio
xcolio_3  BL3  BLB3  PCL WEN WENB WDE CLK CKB DREST VDD VSS gwarm_colio
xcolio_4  BL4  BLB4  PCL WEN WENB WDE CLK CKB DREST VDD VSS gwarm_colio
xcolio_5  BL5  BLB5  PCL WEN WENB WDE CLK CKB DREST VDD VSS gwarm_colio
xcolio_6  BL6  BLB6  PCL WEN WENB WDE CLK CKB DREST VDD VSS gwarm_colio
xcolio_7  BL7  BLB7  PCL WEN WENB WDE CLK CKB DREST VDD VSS gwarm_colio
xcolio_8  BL8  BLB8  PCL WEN WENB WDE CLK CKB DREST VDD VSS gwarm_colio
xcolio_9  BL9  BLB9  PCL WEN WENB WDE CLK CKB DREST VDD VSS gwarm_colio
xcolio_10 BL10 BLB10 PCL WEN WENB WDE CLK CKB DREST VDD VSS gwarm_colio
xcolio_11 BL11 BLB11 PCL WEN WENB WDE CLK CKB DREST VDD VSS gwarm_colio
xcolio_12 BL12 BLB12 PCL WEN WENB WDE CLK CKB DREST VDD VSS gwarm_colio
xcolio_13 BL13 BLB13 PCL WEN WENB WDE CLK CKB DREST VDD VSS gwarm_colio
xcolio_14 BL14 BLB14 PCL WEN WENB WDE CLK CKB DREST VDD VSS gwarm_colio
xcolio_15 BL15 BLB15 PCL WEN WENB WDE CLK CKB DCELL VDD VSS gwarm_colio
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

* every cell of row 15 starts opposite to the data written into it
.include macro/gwarm_array_ic_write.spice

.option method=gear
.save v(WL15) v(xarray.xcell_15_15.q) v(xarray.xcell_15_15.qb)

* ------------------------------------------------------------------ measures
.control
if (pattern_cell ne 0 & pattern_cell ne 1) | (pattern_rest ne 0 & pattern_rest ne 1)
  echo "error: data_cell and data_rest must each be 0 or 1"
  quit 1
end
echo "pattern_data_cell = $&pattern_cell"
echo "pattern_data_rest = $&pattern_rest"

tran 20p $&tstop 0 20p uic
let vhalf = 0.5*vref
let vrise = 0.7*vref
let twlr = -1
let twlf = -1
let tflip = -1
meas tran twlr when v(WL15)=vhalf rise=1
meas tran twlf when v(WL15)=vhalf fall=1

* the node that rises is q for a 1 and qb for a 0
if pattern_cell eq 1
  meas tran tflip when v(xarray.xcell_15_15.q)=vrise rise=1
else
  meas tran tflip when v(xarray.xcell_15_15.qb)=vrise rise=1
end
if twlf < 0
  echo "error: the word line never fell"
  quit 1
end
if tflip < 0
  let wm = (twlf - tstop)*1e12
  echo "flipped = 0"
else
  let wm = (twlf - tflip)*1e12
  echo "flipped = 1"
end
let pulse = (twlf - twlr)*1e12
echo "wm_ps = $&wm"
echo "wl_pulse_ps = $&pulse"
.endc
.end
