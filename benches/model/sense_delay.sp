GWARM model bench, sense delay at two input differentials
* ------------------------------------------------------------------------------
* sense_delay.sp  latch regeneration time of one column
* ------------------------------------------------------------------------------
.include build/xschem/gwarm_bitcell.spice
.include build/xschem/gwarm_colctl.spice
.include build/xschem/gwarm_colio.spice
.include build/xschem/gwarm_sense.spice

.csparam vref = {vdd}

* ---------------------------------------------------------------- supplies
VDD   vdd   0 {vdd}
VDDI  vddi  0 {vdd}

* ---------------------------------------------------------------- control stimulus
* The column of the sense bench. RST_N rises at 0.2 ns, precharge is
* released at 0.4 ns and SAE fires at 1.0 ns, with CLK high and WDE low.
VRST  rst_s  0 PWL(0 0    0.2n 0    0.25n {vdd})
VPCH  pch_s  0 PWL(0 0    0.4n 0    0.45n {vdd})
* ISOE steps 0.21 ns ahead of SAE, as ISOE leads SAE at half supply in the
* read bench at tt, 27 C
VISOE isoe_s 0 PWL(0 0    0.79n 0   0.84n {vdd})
VSAE  sae_s  0 PWL(0 0    1.0n 0    1.05n {vdd})
VWDE  wde_s  0 0
VCLK  clk_s  0 {vdd}
VD    d_s    0 0

XBRST rst_n rst_s vddi 0 sg13g2_buf_2
XBPCH pch_n pch_s vddi 0 sg13g2_buf_2
XBISO isoe  isoe_s vddi 0 sg13g2_buf_2
XBSAE sae   sae_s vddi 0 sg13g2_buf_2
XBWDE wde   wde_s vddi 0 sg13g2_buf_2
XBCLK clk   clk_s vddi 0 sg13g2_buf_2
XBD   d     d_s   vddi 0 sg13g2_buf_2

* ---------------------------------------------------------------- input differential
* BLB steps down through 1 kohm once precharge is released, so Q rises.
VCML  cml   0     {vdd}
VCMB  cmb   0     {vdd}
VSTL  bl_s  cml   0
VSTB  blb_s cmb   PWL(0 0 0.65n 0 0.7n -0.1)
RBL   bl_s  bl    1k
RBLB  blb_s blb   1k

* ---------------------------------------------------------------- column
XCTL  pch_n wde isoe clk pcl wenb wen isog ckb vdd 0 gwarm_colctl
XCOL  bl blb pcl wen wenb wde clk ckb d vdd 0 gwarm_colio
XSA   bl blb sae isog rst_n q vdd 0 gwarm_sense
XQL   q_load q vdd 0 sg13g2_buf_1

XC1   bl  0 cparasitic C=7.0f
XC2   blb 0 cparasitic C=10.4f
XCW1  pcl  0 cparasitic C=16f
XCW2  wenb 0 cparasitic C=16f
XCW3  wen  0 cparasitic C=16f
XCW4  isog 0 cparasitic C=16f
XCW5  ckb  0 cparasitic C=16f
XCW6  isoe 0 cparasitic C=8f

XWL   wl 0 vdd 0 sg13g2_buf_4
XCELL0  wl bl blb vdd 0 gwarm_bitcell
XCELL1  wl bl blb vdd 0 gwarm_bitcell
XCELL2  wl bl blb vdd 0 gwarm_bitcell
XCELL3  wl bl blb vdd 0 gwarm_bitcell
XCELL4  wl bl blb vdd 0 gwarm_bitcell
XCELL5  wl bl blb vdd 0 gwarm_bitcell
XCELL6  wl bl blb vdd 0 gwarm_bitcell
XCELL7  wl bl blb vdd 0 gwarm_bitcell
XCELL8  wl bl blb vdd 0 gwarm_bitcell
XCELL9  wl bl blb vdd 0 gwarm_bitcell
XCELL10 wl bl blb vdd 0 gwarm_bitcell
XCELL11 wl bl blb vdd 0 gwarm_bitcell
XCELL12 wl bl blb vdd 0 gwarm_bitcell
XCELL13 wl bl blb vdd 0 gwarm_bitcell
XCELL14 wl bl blb vdd 0 gwarm_bitcell
XCELL15 wl bl blb vdd 0 gwarm_bitcell

.ic v(xcell0.q)=0  v(xcell1.q)={vdd}  v(xcell2.q)=0  v(xcell3.q)={vdd}
.ic v(xcell4.q)=0  v(xcell5.q)={vdd}  v(xcell6.q)=0  v(xcell7.q)={vdd}
.ic v(xcell8.q)=0  v(xcell9.q)={vdd}  v(xcell10.q)=0 v(xcell11.q)={vdd}
.ic v(xcell12.q)=0 v(xcell13.q)={vdd} v(xcell14.q)=0 v(xcell15.q)={vdd}
.ic v(xcell0.qb)={vdd}  v(xcell1.qb)=0  v(xcell2.qb)={vdd}  v(xcell3.qb)=0
.ic v(xcell4.qb)={vdd}  v(xcell5.qb)=0  v(xcell6.qb)={vdd}  v(xcell7.qb)=0
.ic v(xcell8.qb)={vdd}  v(xcell9.qb)=0  v(xcell10.qb)={vdd} v(xcell11.qb)=0
.ic v(xcell12.qb)={vdd} v(xcell13.qb)=0 v(xcell14.qb)={vdd} v(xcell15.qb)=0

.option method=gear reltol=1e-4

* ---------------------------------------------------------------- delays
* SAE to Q with BLB stepped 100 mV and 200 mV down, each differential
* taken at SAE. The step source is altered between the runs, so the
* netlist is parsed once.
.control
save q sae bl blb
foreach step -0.1 -0.2
    alter @vstb[pwl] = [ 0 0 0.65e-9 0 0.7e-9 $step ]
    tran 5p 3.5n 0 5p uic
    let vhalf = 0.5*vref
    let t_sae = -1
    let t_q = -1
    let dv = -1
    * Searched from 0.5 ns, past the power-up glitch of the buffers under uic,
    * which lifts the lightly loaded SAE above half supply at time zero.
    meas tran t_sae when v(sae)=vhalf rise=1 from=0.5e-9
    meas tran t_q when v(q)=vhalf rise=1 from=0.5e-9
    if t_sae gt 0
        let dbl = v(bl) - v(blb)
        meas tran dv find dbl at=$&t_sae
    end
    let delay = t_q - t_sae
    if (t_q lt 0) or (t_sae lt 0)
        let delay = -1
    end
    echo "sense_dv = $&dv"
    echo "sense_delay = $&delay"
    destroy $curplot
end
.endc
.end
