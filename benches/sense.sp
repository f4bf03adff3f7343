GWARM sense amplifier offset
* ------------------------------------------------------------------------------
* sense.sp  sense amplifier offset search on one column
* ------------------------------------------------------------------------------

.include build/xschem/gwarm_pulsegen.spice
.include build/xschem/gwarm_colctl.spice
.include build/xschem/gwarm_colio.spice
.include build/xschem/gwarm_sense.spice

.csparam supply = {vdd}

* ---------------------------------------------------------------- bit-line load
* Wiring capacitance of column 15's bit lines in the extracted array: each
* line to the shields and supplies, and the two lines to each other. The
* column cells bring their own extracted loads.
.param bl_array  = 11.9f
.param blb_array = 12.0f
.param bl_pair   = 2.0f

* Coupling of the step that sets the input differential. It is taken out of
* the wire load, so each line still carries the array's capacitance.
.param couple = 1.0f

* ---------------------------------------------------------------- supplies
VDD   vdd   0 {vdd}
VDDI  vddi  0 {vdd}

* ---------------------------------------------------------------- control stimulus
* RST_N rises at 0.1 ns and the precharge is released at 0.2 ns. START at
* 0.6 ns runs the pulse generator, whose own chain times ISOE and SAE at the
* corner. Each run lasts about 2.5 ns beyond SAE at ss, because within a
* millivolt of the offset the latch can take over 1 ns to resolve there.
* CLK stays high, so the data-in latch is closed, and WDE stays low.
VRST  rst_s   0 PWL(0 0 0.1n 0 0.15n {vdd})
VPCH  pch_s   0 PWL(0 0 0.2n 0 0.25n {vdd})
VST   start_s 0 PWL(0 0 0.6n 0 0.65n {vdd})
VHI   hi_s    0 {vdd}
VLO   lo_s    0 0

XBRST rst_n rst_s   vddi 0 sg13g2_buf_2
XBPCH pch_n pch_s   vddi 0 sg13g2_buf_8
XBST  start start_s vddi 0 sg13g2_buf_4
XBRD  rd    hi_s    vddi 0 sg13g2_buf_2
XBT0  trim0 lo_s    vddi 0 sg13g2_buf_2
XBT1  trim1 lo_s    vddi 0 sg13g2_buf_2
XBWDE wde   lo_s    vddi 0 sg13g2_buf_8
XBCLK clk   hi_s    vddi 0 sg13g2_buf_2
XBD   d     lo_s    vddi 0 sg13g2_buf_2

* ---------------------------------------------------------------- input differential
* Each bit line floats after precharge, and a step through the coupling
* capacitor moves the lower one. The step comes once PCL is high at the
* slowest corner and ends before ISOE rises at the fastest, and the search
* alters only its height.
VSTL  bl_s  0 PWL(0 0 0.75n 0 0.8n 0)
VSTB  blb_s 0 PWL(0 0 0.75n 0 0.8n 0)
XCIL  bl_s  bl  cparasitic C={couple}
XCIB  blb_s blb cparasitic C={couple}

* ---------------------------------------------------------------- column
XPG   start rd trim0 trim1 wlen sae isoe done vdd 0 gwarm_pulsegen
XCTL  pch_n wde isoe clk pcl wenb wen isog ckb vdd 0 gwarm_colctl
XCOL  bl blb pcl wen wenb wde clk ckb d vdd 0 gwarm_colio
XSA   bl blb sae isog rst_n q vdd 0 gwarm_sense
XQL   q_load q vdd 0 sg13g2_buf_1

XC1   bl  0   cparasitic C={bl_array - couple}
XC2   blb 0   cparasitic C={blb_array - couple}
XC3   bl  blb cparasitic C={bl_pair}

* Gates of the other 15 sense amplifiers on SAE (latch tail and the two
* output gates, 1.4 um of NMOS and 0.6 um of PMOS each) and on ISOG (two
* isolation PMOS of 0.6 um each), one kit device a side with its channel
* ends on the rail
XSAN  0   sae  0   0   sg13_lv_nmos w=21u l=0.13u
XSAP  vdd sae  vdd vdd sg13_lv_pmos w=9u  l=0.13u
XISP  vdd isog vdd vdd sg13_lv_pmos w=18u l=0.13u

* Wire estimates of the macro wiring
XCW1  pcl  0 cparasitic C=16f
XCW2  wenb 0 cparasitic C=16f
XCW3  wen  0 cparasitic C=16f
XCW4  isog 0 cparasitic C=16f
XCW5  ckb  0 cparasitic C=16f
XCW6  isoe 0 cparasitic C=8f
XCW7  sae  0 cparasitic C=16f
XCW8  wlen 0 cparasitic C=16f

* Pass gates of the column's 16 cells with the word lines low, half of them
* on a stored 0 and half on a stored 1, each group as one kit device of the
* summed width. Their drains load the bit lines and the ones on a stored 0
* leak as the cells do.
XWL   wl 0 vdd 0 sg13g2_buf_4
XPBL0 bl  wl 0   0 sg13_lv_nmos w=1.2u l=0.13u
XPBL1 bl  wl vdd 0 sg13_lv_nmos w=1.2u l=0.13u
XPBB0 blb wl 0   0 sg13_lv_nmos w=1.2u l=0.13u
XPBB1 blb wl vdd 0 sg13_lv_nmos w=1.2u l=0.13u

* Standby levels of the pulse generator. Without them the operating point
* fails at ss, -40 C.
.nodeset v(xpg.st)=0 v(xpg.su2)=0 v(xpg.pw1)=0 v(xpg.pe)=0
.nodeset v(xpg.saeb)={vdd} v(sae)=0 v(isoe)=0

.option method=gear reltol=1e-4

.csparam gain_bl  = {bl_array / couple}
.csparam gain_blb = {blb_array / couple}

* ---------------------------------------------------------------- offset search
* The offset is BL minus BLB, as the lines stand when ISOE starts to rise,
* where Q turns from 0 to 1. The search runs on the step's nominal
* differential dV, and the figure is the mean of the line differentials
* measured in the two runs of the final bracket, so precharge kick-back and
* the part of each line's load that the step does not see are included.
* Only the step sources are altered between runs, with alter and no reset,
* so the netlist is never parsed again and one mismatch draw serves the
* whole search.
.control
set noaskquit
save q sae isoe isog pcl bl blb xsa.sl xsa.slb
let tstop      = 4.5e-9
let step_start = 0.75e-9
let step_end   = 0.8e-9
let lowest    = -0.160
let highest   = 0.160
let width     = 0.0005
let saturated = 0.9 * supply
let half      = 0.5 * supply
let delays    = 50e-12 * 2^vector(4)
let observed  = 0 * vector(4)
let at_low    = 0 * vector(4)
let at_high   = 0 * vector(4)
let low       = lowest
let high      = highest
let stage     = 0
let runs      = 0
let bisect    = 0
let near      = 0
let guessed   = 0
let failed    = 0
let measured  = 0
let line_low  = 0
let line_high = 0

* Stage 0 probes the low end of the range and stage 1 the high end. Stage 2
* narrows the bracket, and stages 3 and 4 run its two ends again, which must
* resolve Q as before.
while stage lt 5
    if stage eq 0
        let dv = lowest
    end
    if stage eq 1
        let dv = highest
    end
    if stage eq 3
        let dv = low
    end
    if stage eq 4
        let dv = high
    end

    * ------------------------------------------------------------ next probe
    * SL minus SLB, a set time after SAE, is close to linear in the input
    * near the offset. The latest of four times at which neither bracket end
    * is near a rail places the probe where the line through the two ends
    * crosses zero, moved a little towards the longer side so that the next
    * bracket is likely the short one. Bisection takes over when every time
    * is saturated, the signs disagree with Q, or the last placed probe did
    * not halve the bracket. A placed probe that leaves SL and SLB within 1%
    * of the supply 400 ps after SAE lies within about a millivolt of the
    * offset, so the next probe goes just under the width to its other side,
    * once.
    if stage eq 2
        let dv = (low + high) / 2
        let guessed = 0
        if near
            if q_high
                let dv = high - 0.95 * width
            else
                let dv = low + 0.95 * width
            end
            if dv lt (low + 0.1 * width)
                let dv = low + 0.1 * width
            end
            if dv gt (high - 0.1 * width)
                let dv = high - 0.1 * width
            end
            let guessed = 1
        end
        if (bisect eq 0) and (near eq 0)
            let k = 3
            while k ge 0
                let ylow  = at_low[k]
                let yhigh = at_high[k]
                if (ylow lt 0) and (yhigh gt 0) and (ylow gt -saturated) and (yhigh lt saturated)
                    let root = low + (high - low) * ylow / (ylow - yhigh)
                    let lean = 0.3 * width
                    if (root - low) lt (high - root)
                        let dv = root + lean
                    else
                        let dv = root - lean
                    end
                    * A bracket under two widths closes at once if neither
                    * part of it is left wider than the width
                    if (high - low) lt (1.9 * width)
                        if dv lt (high - 0.95 * width)
                            let dv = high - 0.95 * width
                        end
                        if dv gt (low + 0.95 * width)
                            let dv = low + 0.95 * width
                        end
                    end
                    if dv lt (low + 0.1 * width)
                        let dv = low + 0.1 * width
                    end
                    if dv gt (high - 0.1 * width)
                        let dv = high - 0.1 * width
                    end
                    let guessed = 1
                    break
                end
                let k = k - 1
            end
        end
    end

    * ------------------------------------------------------------ one run
    if dv gt 0
        let fall_bl  = 0
        let fall_blb = -dv * gain_blb
    else
        let fall_bl  = dv * gain_bl
        let fall_blb = 0
    end
    set step_bl  = "$&fall_bl"
    set step_blb = "$&fall_blb"
    alter @vstl[pwl] = [ 0 0 0.75e-9 0 0.8e-9 $step_bl ]
    alter @vstb[pwl] = [ 0 0 0.75e-9 0 0.8e-9 $step_blb ]

    tran 10p $&tstop
    let runs    = runs + 1
    let run_end = time[length(time) - 1]
    let q_end   = v(q)[length(time) - 1]

    * SAE rises once and stays high, so the points below half supply come
    * before its crossing. The latch is read by interpolation, since meas
    * prints lines that look like figures.
    let y = 0 * vector(4)
    let t_sae = 0
    let i = floor(mean(v(sae) lt half) * length(time) + 0.5)
    if (i gt 0) and (i lt length(time))
        let t_sae = time[i-1] + (half - v(sae)[i-1]) / (v(sae)[i] - v(sae)[i-1]) * (time[i] - time[i-1])
        let differential = v(xsa.sl) - v(xsa.slb)
        let k = 0
        while k lt 4
            let t_look = t_sae + delays[k]
            let j = floor(mean(time lt t_look) * length(time) + 0.5)
            if (j gt 0) and (j lt length(time))
                let part = (t_look - time[j-1]) / (time[j] - time[j-1])
                let y[k] = differential[j-1] + part * (differential[j] - differential[j-1])
            end
            let k = k + 1
        end
    end

    * Crossings of the rising control edges, each of which rises once: ISOE
    * at 10% and half supply, ISOG at 80% where the isolation is off, SAE at
    * 20% where the latch tail starts to conduct
    compose levels values 0.1 0.5 0.8 0.2
    let levels   = supply * levels
    let crossing = 0 * vector(4)
    let k = 0
    while k lt 4
        if k lt 2
            let wave = v(isoe)
        end
        if k eq 2
            let wave = v(isog)
        end
        if k eq 3
            let wave = v(sae)
        end
        let level = levels[k]
        let i = floor(mean(wave lt level) * length(time) + 0.5)
        if (i gt 0) and (i lt length(time))
            let crossing[k] = time[i-1] + (level - wave[i-1]) / (wave[i] - wave[i-1]) * (time[i] - time[i-1])
        end
        let k = k + 1
    end
    let j = floor(mean(time lt step_start) * length(time) + 0.5)
    let pcl_at_step = v(pcl)[j]
    let t_isoe_start = crossing[0]
    let t_isoe = crossing[1]
    let t_isog = crossing[2]
    let t_tail = crossing[3]
    let line = 0
    let j = floor(mean(time lt t_isoe_start) * length(time) + 0.5)
    if (j gt 0) and (j lt length(time))
        let lines = v(bl) - v(blb)
        let part = (t_isoe_start - time[j-1]) / (time[j] - time[j-1])
        let line = lines[j-1] + part * (lines[j] - lines[j-1])
    end
    let isoe_lead = (t_sae - t_isoe) * 1e12
    let isog_lead = (t_tail - t_isog) * 1e12
    set pcl_at_step_s  = "$&pcl_at_step"
    set t_isoe_start_s = "$&t_isoe_start"
    set line_s         = "$&line"
    set isoe_lead_s    = "$&isoe_lead"
    set isog_lead_s    = "$&isog_lead"
    set run_end_s = "$&run_end"
    set q_end_s   = "$&q_end"
    let y0 = y[0]
    let y1 = y[1]
    let y2 = y[2]
    let y3 = y[3]
    set y0_s = "$&y0"
    set y1_s = "$&y1"
    set y2_s = "$&y2"
    set y3_s = "$&y3"
    destroy $curplot
    setplot const
    let run_end = $run_end_s
    let q_end   = $q_end_s
    let observed[0] = $y0_s
    let observed[1] = $y1_s
    let observed[2] = $y2_s
    let observed[3] = $y3_s
    let pcl_at_step  = $pcl_at_step_s
    let t_isoe_start = $t_isoe_start_s
    let line         = $line_s
    let isoe_lead    = $isoe_lead_s
    let isog_lead    = $isog_lead_s

    if run_end lt (tstop * 0.999)
        echo "ERROR: sense transient stopped at $&run_end s"
        let failed = 1
        break
    end
    * The step must find the precharge off and be over before the isolation
    * starts to close
    if pcl_at_step lt (0.9 * supply)
        echo "ERROR: the precharge is still on as the step starts, PCL at $&pcl_at_step V"
        let failed = 1
        break
    end
    if t_isoe_start lt (step_end + 20e-12)
        echo "ERROR: ISOE starts to rise at $&t_isoe_start s, before the step has settled"
        let failed = 1
        break
    end
    if runs eq 1
        echo "isoe_lead_ps = $&isoe_lead"
        echo "isolation_lead_ps = $&isog_lead"
    end
    * Q must end at a rail at every step, however close to the offset
    if (q_end gt (0.1 * supply)) and (q_end lt (0.9 * supply))
        echo "ERROR: Q ended between the rails at $&q_end V for dV = $&dv V"
        let failed = 1
        break
    end
    let q_high = q_end gt (0.5 * supply)

    * ------------------------------------------------------------ decision
    if stage eq 0
        if q_high ne 0
            echo "ERROR: Q is 1 at the low end of the search, dV = $&dv V"
            let failed = 1
            break
        end
        let at_low = observed
    end
    if stage eq 1
        if q_high eq 0
            echo "ERROR: Q is 0 at the high end of the search, dV = $&dv V"
            let failed = 1
            break
        end
        let at_high = observed
    end
    if stage eq 2
        let before = high - low
        if q_high ne 0
            let high = dv
            let at_high = observed
        else
            let low = dv
            let at_low = observed
        end
        let bisect = guessed and ((high - low) gt (0.5 * before))
        let near = guessed and (near eq 0) and (abs(observed[3]) lt (0.01 * supply))
    end
    if stage eq 3
        if q_high ne 0
            echo "ERROR: Q is 1 when the low end of the bracket, dV = $&dv V, runs again"
            let failed = 1
            break
        end
        let line_low = line
    end
    if stage eq 4
        if q_high eq 0
            echo "ERROR: Q is 0 when the high end of the bracket, dV = $&dv V, runs again"
            let failed = 1
            break
        end
        let line_high = line
    end

    if (stage ne 2) or ((high - low) lt width)
        let stage = stage + 1
    end
end

* ---------------------------------------------------------------- figure
if failed
    quit 1
end
let offset_mv = 1000 * (line_low + line_high) / 2
echo "search found $&offset_mv mV after $&runs runs"
echo "offset_mv = $&offset_mv"
quit 0
.endc

.end
