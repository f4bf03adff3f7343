GWARM sense amplifier offset
* ------------------------------------------------------------------------------
* sense.sp  sense amplifier offset search on one column
* ------------------------------------------------------------------------------

.include build/xschem/gwarm_bitcell.spice
.include build/xschem/gwarm_colctl.spice
.include build/xschem/gwarm_colio.spice
.include build/xschem/gwarm_sense.spice

.csparam supply = {vdd}

* ---------------------------------------------------------------- supplies
VDD   vdd   0 {vdd}
VDDI  vddi  0 {vdd}

* ---------------------------------------------------------------- control stimulus
* RST_N rises at 0.2 ns, precharge is released at 0.4 ns, SAE fires at 1.0 ns.
* Each run lasts 2.5 ns beyond SAE, because within a millivolt of the offset
* the latch can take over 1 ns to resolve at ss.
* CLK stays high, so the data-in latch is closed, and WDE stays low.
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
* Each bit line is held through 1 kohm by a source at vdd plus a step that the
* search alters. The step comes once precharge is fully released, and the
* lower line falls while the other stays at vdd.
VCML  cml   0     {vdd}
VCMB  cmb   0     {vdd}
VSTL  bl_s  cml   PWL(0 0 0.65n 0 0.7n 0)
VSTB  blb_s cmb   PWL(0 0 0.65n 0 0.7n 0)
RBL   bl_s  bl    1k
RBLB  blb_s blb   1k

* ---------------------------------------------------------------- column
XCTL  pch_n wde isoe clk pcl wenb wen isog ckb vdd 0 gwarm_colctl
XCOL  bl blb pcl wen wenb wde clk ckb d vdd 0 gwarm_colio
XSA   bl blb sae isog rst_n q vdd 0 gwarm_sense
XQL   q_load q vdd 0 sg13g2_buf_1

XC1   bl  0 cparasitic C=7.0f
XC2   blb 0 cparasitic C=10.4f

* Wire of the shared column controls, as in the macro
XCW1  pcl  0 cparasitic C=16f
XCW2  wenb 0 cparasitic C=16f
XCW3  wen  0 cparasitic C=16f
XCW4  isog 0 cparasitic C=16f
XCW5  ckb  0 cparasitic C=16f
XCW6  isoe 0 cparasitic C=8f

* Word lines held low by one standard-cell output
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

* Stored checkerboard, so that no cell starts at its metastable point
.ic v(xcell0.q)=0  v(xcell1.q)={vdd}  v(xcell2.q)=0  v(xcell3.q)={vdd}
.ic v(xcell4.q)=0  v(xcell5.q)={vdd}  v(xcell6.q)=0  v(xcell7.q)={vdd}
.ic v(xcell8.q)=0  v(xcell9.q)={vdd}  v(xcell10.q)=0 v(xcell11.q)={vdd}
.ic v(xcell12.q)=0 v(xcell13.q)={vdd} v(xcell14.q)=0 v(xcell15.q)={vdd}
.ic v(xcell0.qb)={vdd}  v(xcell1.qb)=0  v(xcell2.qb)={vdd}  v(xcell3.qb)=0
.ic v(xcell4.qb)={vdd}  v(xcell5.qb)=0  v(xcell6.qb)={vdd}  v(xcell7.qb)=0
.ic v(xcell8.qb)={vdd}  v(xcell9.qb)=0  v(xcell10.qb)={vdd} v(xcell11.qb)=0
.ic v(xcell12.qb)={vdd} v(xcell13.qb)=0 v(xcell14.qb)={vdd} v(xcell15.qb)=0

.option method=gear reltol=1e-4

* ---------------------------------------------------------------- offset search
* The offset is BL minus BLB where Q turns from 0 to 1. Only the step sources
* are altered between runs, with alter and no reset, so the netlist is never
* parsed again and one mismatch draw serves the whole search. Two full
* searches must agree.
.control
set noaskquit
save q
let tstop    = 3.5e-9
let lowest   = -0.160
let highest  = 0.160
let width    = 0.0005
let passes   = 2
let offsets  = vector(passes)
let pass     = 0
let failed   = 0

* ---------------------------------------------------------------- one pass
while pass lt passes
    let low  = lowest
    let high = highest
    let probe = 0
    let finding = 1

    * Both ends first, then bisection. Probe 0 is the low end, probe 1 the
    * high end, and every later probe is the middle of the bracket.
    while finding
        if probe eq 0
            let dv = low
        else
            if probe eq 1
                let dv = high
            else
                let dv = (low + high) / 2
            end
        end

        if dv gt 0
            let fall_bl  = 0
            let fall_blb = -dv
        else
            let fall_bl  = dv
            let fall_blb = 0
        end
        set step_bl  = "$&fall_bl"
        set step_blb = "$&fall_blb"
        alter @vstl[pwl] = [ 0 0 0.65e-9 0 0.7e-9 $step_bl ]
        alter @vstb[pwl] = [ 0 0 0.65e-9 0 0.7e-9 $step_blb ]

        tran 10p $&tstop
        let run_end = time[length(time) - 1]
        let q_end   = v(q)[length(time) - 1]
        set run_end_s = "$&run_end"
        set q_end_s   = "$&q_end"
        destroy $curplot
        setplot const
        let run_end = $run_end_s
        let q_end   = $q_end_s

        if run_end lt (tstop * 0.999)
            echo "ERROR: sense transient stopped at $&run_end s"
            let failed = 1
            break
        end
        * Q must end at a rail at every step, however close to the offset
        if (q_end gt (0.1 * supply)) and (q_end lt (0.9 * supply))
            echo "ERROR: Q ended between the rails at $&q_end V for dV = $&dv V"
            let failed = 1
            break
        end
        let q_high = q_end gt (0.5 * supply)

        if (probe eq 0) and (q_high ne 0)
            echo "ERROR: Q is 1 at the low end of the search, dV = $&dv V"
            let failed = 1
            break
        end
        if (probe eq 1) and (q_high eq 0)
            echo "ERROR: Q is 0 at the high end of the search, dV = $&dv V"
            let failed = 1
            break
        end
        if probe gt 1
            if q_high ne 0
                let high = dv
            else
                let low = dv
            end
        end

        let probe = probe + 1
        if (probe gt 1) and ((high - low) lt width)
            let finding = 0
        end
    end

    if failed
        break
    end
    let offsets[pass] = 1000 * (low + high) / 2
    let found = offsets[pass]
    echo "search $&pass found $&found mV after $&probe runs"
    let pass = pass + 1
end

* ---------------------------------------------------------------- figure
if failed eq 0
    let spread = abs(offsets[0] - offsets[1])
    if spread le (1000 * width)
        let offset_mv = (offsets[0] + offsets[1]) / 2
        echo "offset_mv = $&offset_mv"
    else
        echo "ERROR: the two searches differ by $&spread mV"
        let failed = 1
    end
end
if failed
    quit 1
end
quit 0
.endc

.end
