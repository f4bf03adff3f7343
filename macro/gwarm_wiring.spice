* ------------------------------------------------------------------------------
* gwarm_wiring.spice  block instances of the macro
* ------------------------------------------------------------------------------
* Typed out by macro/gen_array.tcl. Do not edit by hand.
* Included inside the gwarm subcircuit and at the top level of the benches
* that probe the array, so that xarray stays a top-level instance there.

* sequencer
xctrl CLK RST_N CE WE A0 A1 A2 A3 DONE START RD PCH_N WDE AQ0 AQ1 AQ2 AQ3 VDD VSS gwarm_ctrl

* pulse generator and row decoder
xpulse START RD TRIM0 TRIM1 WLEN SAE ISOE DONE VDD VSS gwarm_pulsegen
xrowdec AQ0 AQ1 AQ2 AQ3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10
+ WL11 WL12 WL13 WL14 WL15 VDD VSS gwarm_rowdec

* array
xarray WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0
+ BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14
+ BLB15 VDD VSS gwarm_array

* column control, once for the 16 columns
xcolctl PCH_N WDE ISOE CLK PCL WENB WEN ISOG CKB VDD VSS gwarm_colctl

* columns
xcolio_0 BL0 BLB0 PCL WEN WENB WDE CLK CKB D0 VDD VSS gwarm_colio
xsense_0 BL0 BLB0 SAE ISOG RST_N Q0 VDD VSS gwarm_sense
xcolio_1 BL1 BLB1 PCL WEN WENB WDE CLK CKB D1 VDD VSS gwarm_colio
xsense_1 BL1 BLB1 SAE ISOG RST_N Q1 VDD VSS gwarm_sense
xcolio_2 BL2 BLB2 PCL WEN WENB WDE CLK CKB D2 VDD VSS gwarm_colio
xsense_2 BL2 BLB2 SAE ISOG RST_N Q2 VDD VSS gwarm_sense
xcolio_3 BL3 BLB3 PCL WEN WENB WDE CLK CKB D3 VDD VSS gwarm_colio
xsense_3 BL3 BLB3 SAE ISOG RST_N Q3 VDD VSS gwarm_sense
xcolio_4 BL4 BLB4 PCL WEN WENB WDE CLK CKB D4 VDD VSS gwarm_colio
xsense_4 BL4 BLB4 SAE ISOG RST_N Q4 VDD VSS gwarm_sense
xcolio_5 BL5 BLB5 PCL WEN WENB WDE CLK CKB D5 VDD VSS gwarm_colio
xsense_5 BL5 BLB5 SAE ISOG RST_N Q5 VDD VSS gwarm_sense
xcolio_6 BL6 BLB6 PCL WEN WENB WDE CLK CKB D6 VDD VSS gwarm_colio
xsense_6 BL6 BLB6 SAE ISOG RST_N Q6 VDD VSS gwarm_sense
xcolio_7 BL7 BLB7 PCL WEN WENB WDE CLK CKB D7 VDD VSS gwarm_colio
xsense_7 BL7 BLB7 SAE ISOG RST_N Q7 VDD VSS gwarm_sense
xcolio_8 BL8 BLB8 PCL WEN WENB WDE CLK CKB D8 VDD VSS gwarm_colio
xsense_8 BL8 BLB8 SAE ISOG RST_N Q8 VDD VSS gwarm_sense
xcolio_9 BL9 BLB9 PCL WEN WENB WDE CLK CKB D9 VDD VSS gwarm_colio
xsense_9 BL9 BLB9 SAE ISOG RST_N Q9 VDD VSS gwarm_sense
xcolio_10 BL10 BLB10 PCL WEN WENB WDE CLK CKB D10 VDD VSS gwarm_colio
xsense_10 BL10 BLB10 SAE ISOG RST_N Q10 VDD VSS gwarm_sense
xcolio_11 BL11 BLB11 PCL WEN WENB WDE CLK CKB D11 VDD VSS gwarm_colio
xsense_11 BL11 BLB11 SAE ISOG RST_N Q11 VDD VSS gwarm_sense
xcolio_12 BL12 BLB12 PCL WEN WENB WDE CLK CKB D12 VDD VSS gwarm_colio
xsense_12 BL12 BLB12 SAE ISOG RST_N Q12 VDD VSS gwarm_sense
xcolio_13 BL13 BLB13 PCL WEN WENB WDE CLK CKB D13 VDD VSS gwarm_colio
xsense_13 BL13 BLB13 SAE ISOG RST_N Q13 VDD VSS gwarm_sense
xcolio_14 BL14 BLB14 PCL WEN WENB WDE CLK CKB D14 VDD VSS gwarm_colio
xsense_14 BL14 BLB14 SAE ISOG RST_N Q14 VDD VSS gwarm_sense
xcolio_15 BL15 BLB15 PCL WEN WENB WDE CLK CKB D15 VDD VSS gwarm_colio
xsense_15 BL15 BLB15 SAE ISOG RST_N Q15 VDD VSS gwarm_sense

* control wire across the columns
xcw_pch_n PCH_N VSS cparasitic C=16f
xcw_wde WDE VSS cparasitic C=16f
xcw_sae SAE VSS cparasitic C=16f
xcw_clk CLK VSS cparasitic C=16f
xcw_wlen WLEN VSS cparasitic C=16f
xcw_pcl PCL VSS cparasitic C=16f
xcw_wenb WENB VSS cparasitic C=16f
xcw_wen WEN VSS cparasitic C=16f
xcw_isog ISOG VSS cparasitic C=16f
xcw_ckb CKB VSS cparasitic C=16f

* isolation enable, pulse generator to column control
xcw_isoe ISOE VSS cparasitic C=8f
