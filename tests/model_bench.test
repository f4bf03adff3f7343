# ------------------------------------------------------------------------------
# model_bench.test  model parameters from block bench events
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches model model.tcl]

# ------------------------------------------------------------------ utilities
proc readCase {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc caseFigures {name {map {}}} {
    return [model::figures [string map $map [readCase $name]] $name]
}

proc near {value expected {tolerance 1e-6}} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc errorOf {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [dict get $options -errorcode] $message]
    }
    return [list none ""]
}

# ------------------------------------------------------------------ logs
test figures-known {every name = value line is read in order} -body {
    set figures [caseFigures model_sense.log]
    list [dict get $figures sense_dv] [dict get $figures sense_delay]
} -result {{0.100000 0.200000} {5.00000E-10 4.50000E-10}}

test figures-garbled {a figure that is no number fails} -body {
    errorOf {caseFigures model_path_garbled.log}
} -match glob -result {MODEL {*'r3_q' is '1.838.0E-08', not a number}}

test value-missing {a missing event fails} -body {
    errorOf {model::value [caseFigures model_cell.log] t_access_ns "read deck"}
} -result {MODEL {read deck printed no 't_access_ns'}}

test value-not-found {an event printed as -1 fails} -body {
    errorOf {model::path_parameters [caseFigures model_path.log {"r1_sae = 8.05000E-09" "r1_sae = -1"}] 50 0.1}
} -result {MODEL {path deck did not find the event 'r1_sae'}}

test value-twice {an event printed twice fails} -body {
    errorOf {model::value [caseFigures model_sense.log] sense_dv "sense deck"}
} -result {MODEL {sense deck printed 'sense_dv' 2 times}}

# ------------------------------------------------------------------ sequencer deck
test ctrl-known {clock to START, DONE to START and the four pulses} -body {
    set result [model::ctrl_parameters [caseFigures model_ctrl.log]]
    lmap name {t_clk_start_ns t_done_start_ns t_pulse0_ns t_pulse1_ns t_pulse2_ns t_pulse3_ns} {
        format %.4f [dict get $result $name]
    }
} -result {0.4500 0.2000 0.3000 0.4000 0.5000 0.6000}

test ctrl-order {the longer clock to START is kept in either cycle order} -body {
    # code 0 gets the long delay and code 2 the short one
    set figures [caseFigures model_ctrl.log {
        "c0_start_rise = 2.400000E-09" "c0_start_rise = 2.450000E-09"
        "c0_wlen_rise = 2.700000E-09" "c0_wlen_rise = 2.750000E-09"
        "c0_wlen_fall = 3.000000E-09" "c0_wlen_fall = 3.050000E-09"
        "c0_done = 3.350000E-09" "c0_done = 3.400000E-09"
        "c0_start_fall = 3.500000E-09" "c0_start_fall = 3.550000E-09"}]
    format %.4f [dict get [model::ctrl_parameters $figures] t_clk_start_ns]
} -result 0.4500

test ctrl-negative {START before CLK fails} -body {
    errorOf {model::ctrl_parameters [caseFigures model_ctrl.log {"c1_clk = 7.000000E-09" "c1_clk = 7.500000E-09"}]}
} -match glob -result {MODEL {clock to START at code 1 is -0.1*}}

# ------------------------------------------------------------------ sense deck
test tau-known {tau from 100 mV and 200 mV} -body {
    format %.5f [model::tau_sense [caseFigures model_sense.log]]
} -result [format %.5f [expr {0.05 / log(2.0)}]]

test tau-order {the runs may come in either order} -body {
    set text "sense_dv = 0.200000\nsense_delay = 4.50000E-10\nsense_dv = 0.100000\nsense_delay = 5.00000E-10\n"
    format %.5f [model::tau_sense [model::figures $text swapped]]
} -result [format %.5f [expr {0.05 / log(2.0)}]]

test tau-wrong-sign {a latch that is slower at the larger differential fails} -body {
    errorOf {model::tau_sense [caseFigures model_sense.log {"5.00000E-10" "4.00000E-10"}]}
} -match glob -result {MODEL {sense time constant*must be positive}}

test tau-one-run {one run is not enough} -body {
    errorOf {model::tau_sense [model::figures "sense_dv = 0.1\nsense_delay = 5e-10\n" one]}
} -result {MODEL {sense delay deck must print 'sense_dv' twice}}

# ------------------------------------------------------------------ path deck
test path-delays {block delays, the longer of the two reads} -body {
    set result [model::path_parameters [caseFigures model_path.log] 50 0.1]
    lmap name {t_setup_ns t_wl_rise_ns t_wl_fall_ns t_sae_ns t_done_ns t_write_ns t_precharge_ns} {
        format %.4f [dict get $result $name]
    }
} -result {0.3200 0.1500 0.1300 0.0600 0.3500 0.1800 0.2500}

test path-sense {sense delays referred to the smaller differential} -body {
    set result [model::path_parameters [caseFigures model_path.log] 50 0.1]
    list [format %.3f [dict get $result dv_ref_mv]] \
        [near [dict get $result t_q_rise_ns] [expr {0.25 + 0.1 * log(500.0 / 400.0)}]] \
        [near [dict get $result t_q_fall_ns] 0.30]
} -result {400.000 1 1}

test path-sense-order {the smaller differential on the read of 1} -body {
    set figures [caseFigures model_path.log {"r1_dv = 0.500000" "r1_dv = 0.400000" "r3_dv = -0.400000" "r3_dv = -0.500000"}]
    set result [model::path_parameters $figures 50 0.1]
    list [format %.3f [dict get $result dv_ref_mv]] \
        [near [dict get $result t_q_rise_ns] 0.25] \
        [near [dict get $result t_q_fall_ns] [expr {0.30 + 0.1 * log(500.0 / 400.0)}]]
} -result {400.000 1 1}

test path-capacitance {effective bit-line capacitance, the larger of the two reads} -body {
    # 50 uA for 0.22 ns over 400 mV is 27.5 fF, and for 0.2 ns over 500 mV 20 fF
    set result [model::path_parameters [caseFigures model_path.log] 50 0.1]
    format %.3f [dict get $result c_bl_ff]
} -result 27.500

test path-capacitance-current {twice the cell current gives twice the capacitance} -body {
    set result [model::path_parameters [caseFigures model_path.log] 100 0.1]
    format %.3f [dict get $result c_bl_ff]
} -result 55.000

test path-dv-sign {a read of 1 with BL below BLB fails} -body {
    errorOf {model::path_parameters [caseFigures model_path.log {"r1_dv = 0.500000" "r1_dv = -0.500000"}] 50 0.1}
} -match glob -result {MODEL {bit-line differential at SAE, cycle 1 is -500*}}

test path-write-order {the longer write time in either order} -body {
    set figures [caseFigures model_path.log {"w1_node = 2.65000E-09" "w1_node = 2.68000E-09" "w0_node = 1.26800E-08" "w0_node = 1.26500E-08"}]
    format %.4f [dict get [model::path_parameters $figures 50 0.1] t_write_ns]
} -result 0.1800

# ------------------------------------------------------------------ cell deck
test cell-known {read current} -body {
    model::cell_current [caseFigures model_cell.log] 1.2
} -result 50.0000

test cell-flipped {a cell that flipped during the read fails} -body {
    errorOf {model::cell_current [caseFigures model_cell.log {"qb_end_v = 1.19000" "qb_end_v = 0.02"}] 1.2}
} -match glob -result {MODEL {cell deck: the cell flipped*}}

# ------------------------------------------------------------------ offset
# The four latch devices by their nets, as an extracted netlist names them
proc latchDevices {} {
    return [dict create \
        x3 {nmos 1.0 0.2 sl slb tail} \
        x7 {nmos 1.0 0.2 tail sl slb} \
        x1 {pmos 0.5 0.2 vdd slb sl} \
        x9 {pmos 0.5 0.2 slb sl vdd} \
        x4 {nmos 0.5 0.13 tail sae vss}]
}

test offset-known {three sigma of the two latch pairs} -body {
    set constants [dict create nmos 0.0039 pmos 0.0022]
    format %.3f [model::offset_mv [latchDevices] $constants]
} -result [format %.3f [expr {3e3 * sqrt(2 * 0.0039**2 / 0.2 + 2 * 0.0022**2 / 0.1)}]]

# Two fingers of 0.5 um make one 1 um NMOS, so the bound is unchanged.
test offset-fingers {fingers of one latch device add their widths} -body {
    set devices [dict remove [latchDevices] x3]
    dict set devices x5 {nmos 0.5 0.2 sl slb tail}
    dict set devices x6 {nmos 0.5 0.2 tail slb sl}
    set constants [dict create nmos 0.0039 pmos 0.0022]
    format %.3f [model::offset_mv $devices $constants]
} -result [format %.3f [expr {3e3 * sqrt(2 * 0.0039**2 / 0.2 + 2 * 0.0022**2 / 0.1)}]]

# A wider NMOS pair halves its share of the variance, and the PMOS pair is
# swapped to show that order plays no part.
test offset-unequal {unequal pairs in both orders} -body {
    set devices [dict create \
        a {pmos 0.5 0.2 slb sl vdd} b {pmos 0.5 0.2 vdd slb sl} \
        c {nmos 2.0 0.2 sl slb tail} d {nmos 2.0 0.2 tail sl slb}]
    set constants [dict create nmos 0.0039 pmos 0.0022]
    format %.3f [model::offset_mv $devices $constants]
} -result [format %.3f [expr {3e3 * sqrt(2 * 0.0039**2 / 0.4 + 2 * 0.0022**2 / 0.1)}]]

test offset-missing {a latch device that is not in the netlist fails} -body {
    set devices [dict remove [latchDevices] x9]
    errorOf {model::offset_mv $devices [dict create nmos 0.0039 pmos 0.0022]}
} -result {MODEL {gwarm_sense has no latch device xpl2 (pmos, gate sl, channel slb to vdd)}}

test offset-wrong-gate {a device on the right channel but the wrong gate is not the latch} -body {
    set devices [dict remove [latchDevices] x1]
    dict set devices x1 {pmos 0.5 0.2 vdd sae sl}
    errorOf {model::offset_mv $devices [dict create nmos 0.0039 pmos 0.0022]}
} -result {MODEL {gwarm_sense has no latch device xpl1 (pmos, gate slb, channel sl to vdd)}}

test devices-read {sizes and nets read from subcircuit lines} -body {
    set devices [model::subcircuit_devices {
        {XNL1 SL SLB TAIL VSS sg13_lv_nmos w=1.00u l=0.20u ng=1 m=1}
        {X12 vdd sl slb VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=500n l=0.2u}
    }]
    dict map {name device} $devices {
        lassign $device kind w l drain gate source
        format "%s %.3f %.3f %s %s %s" $kind $w $l $drain $gate $source
    }
} -result {xnl1 {nmos 1.000 0.200 sl slb tail} x12 {pmos 0.500 0.200 vdd sl slb}}

# ------------------------------------------------------------------ comparison
test error-above {model 10% above the transistors} -body {
    format %.3f [model::access_error_pct 2.2 2.0]
} -result 10.000

test error-below {model 10% below the transistors} -body {
    format %.3f [model::access_error_pct 1.8 2.0]
} -result 10.000

test error-no-time {a missing access time fails} -body {
    errorOf {model::access_error_pct 2.0 -1}
} -match glob -result {MODEL {transistor access time*}}

test parameters-missing {a parameter that was not extracted fails} -body {
    errorOf {model::format_parameters [dict create vdd_v 1.2] {}}
} -result {MODEL {parameter t_clk_start_ns was not extracted}}

cleanupTests
