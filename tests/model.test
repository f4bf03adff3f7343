# ------------------------------------------------------------------------------
# model.test  real-number model and its access testbench
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set scratch [file join $env(TMPDIR) model_[pid]]
} else {
    set scratch [file join /tmp model_[pid]]
}
file delete -force $scratch
file mkdir $scratch

# ------------------------------------------------------------------ compile once
# A failed compile leaves no image, and every run below then fails.
set image [file join $scratch access.vvp]
set compileStatus [catch {
    exec iverilog -g2012 -o $image \
        [file join $root rtl gwarm.sv] \
        [file join $root rtl gwarm_ctrl.sv] \
        [file join $root benches model gwarm_access_tb.sv] 2>@1
} compileMessage]

set unknownImage [file join $scratch unknown.vvp]
catch {
    exec iverilog -g2012 -o $unknownImage \
        [file join $root rtl gwarm.sv] \
        [file join $root rtl gwarm_ctrl.sv] \
        [file join $cases model_unknown_tb.sv] 2>@1
} unknownMessage

# ------------------------------------------------------------------ utilities
# Exit status and everything printed
proc runModel {args} {
    if {![file isfile $::image]} {
        return [list -1 "no image: $::compileMessage"]
    }
    set status [catch {exec vvp $::image {*}$args 2>@1} output options]
    if {$status != 0} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status -1
        }
    }
    return [list $status $output]
}

proc params {name} {
    return +params=[file join $::cases model_$name.params]
}

# Figures of a clean run as a dictionary, or an error with the output
proc figures {name} {
    lassign [runModel [params $name]] status output
    if {$status != 0} {
        error "exit status $status: $output"
    }
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set result $key $value
        }
    }
    foreach key {access_rise_ns access_fall_ns access_ns dv_bl_mv write_margin_ps} {
        if {![dict exists $result $key]} {
            error "no $key in: $output"
        }
    }
    return $result
}

# Within a tolerance: returns ok or the two values
proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value against $expected"
}

# A run that must stop: non-zero exit and a message matching the pattern
proc failsCleanly {result pattern} {
    lassign $result status output
    if {$status <= 0} {
        return "exit status $status"
    }
    if {[regexp -line {^access_ns = } $output]} {
        return "figure printed: $output"
    }
    if {![regexp -nocase $pattern $output]} {
        return "message: $output"
    }
    return ok
}

# ------------------------------------------------------------------ known answer
# Access from the CLK rise, with the SAE and word-line times taken from the
# WLEN rise:
#   t_access = t_clk_start + t_setup + t_pulse0 + t_sae + t_q + tau_sense ln(dv_ref / dv)
#   dv       = i_cell / c_bl * (min(t_pulse0 + t_sae, t_pulse0 + t_wl_fall) - t_wl_rise)
#   margin   = t_pulse0 + t_wl_fall - t_wl_rise - t_write
# Known case: 0.4, 0.3, 0.5, 0.05, t_q 0.3 (rise) and 0.2 (fall), tau 0.1,
# dv_ref 200 mV, 50 uA over 50 fF, t_wl_rise 0.2, t_wl_fall 0.1, t_write 0.2.
set dvKnown   [expr {1000.0 * 50.0 / 50.0 * (min(0.5 + 0.05, 0.5 + 0.1) - 0.2)}]
set riseKnown [expr {0.4 + 0.3 + 0.5 + 0.05 + 0.3 + 0.1 * log(200.0 / $dvKnown)}]
set fallKnown [expr {0.4 + 0.3 + 0.5 + 0.05 + 0.2 + 0.1 * log(200.0 / $dvKnown)}]
set tauLn2    [expr {0.1 * log(2.0)}]

test model-1.1 {known case: rising access time} -body {
    near [dict get [figures known] access_rise_ns] $riseKnown 0.001
} -result ok

test model-1.2 {known case: falling access time} -body {
    near [dict get [figures known] access_fall_ns] $fallKnown 0.001
} -result ok

test model-1.3 {known case: bit-line differential at SAE} -body {
    near [dict get [figures known] dv_bl_mv] $dvKnown 0.5
} -result ok

test model-1.4 {known case: write margin} -body {
    near [dict get [figures known] write_margin_ps] [expr {1000.0 * (0.5 + 0.1 - 0.2 - 0.2)}] 1.0
} -result ok

test model-1.5 {SAE after the word-line fall: the differential stops with the word line} -body {
    set dv [expr {1000.0 * 1.0 * (min(0.5 + 0.15, 0.5 + 0.1) - 0.2)}]
    set figures [figures late_sae]
    list [near [dict get $figures dv_bl_mv] $dv 0.5] \
         [near [dict get $figures access_rise_ns] [expr {0.4 + 0.3 + 0.5 + 0.15 + 0.3 + 0.1 * log(200.0 / $dv)}] 0.001]
} -result {ok ok}

# ------------------------------------------------------------------ cell current
test model-2.1 {twice the cell current shortens the access by tau ln 2} -body {
    set base   [dict get [figures known] access_ns]
    set double [dict get [figures cell_double] access_ns]
    near [expr {$base - $double}] $tauLn2 0.001
} -result ok

test model-2.2 {half the cell current lengthens the access by tau ln 2} -body {
    set base [dict get [figures known] access_ns]
    set half [dict get [figures cell_half] access_ns]
    near [expr {$half - $base}] $tauLn2 0.001
} -result ok

test model-2.3 {the differential follows the cell current} -body {
    list [near [dict get [figures cell_double] dv_bl_mv] [expr {2.0 * $dvKnown}] 0.5] \
         [near [dict get [figures cell_half] dv_bl_mv] [expr {0.5 * $dvKnown}] 0.5]
} -result {ok ok}

# ------------------------------------------------------------------ worst edge
test model-3.1 {rise slower than fall: access is the rise, each edge its own} -body {
    set figures [figures known]
    list [near [dict get $figures access_ns] [dict get $figures access_rise_ns] 0.0] \
         [near [dict get $figures access_rise_ns] $riseKnown 0.001] \
         [near [dict get $figures access_fall_ns] $fallKnown 0.001]
} -result {ok ok ok}

test model-3.2 {fall slower than rise: access is the fall, each edge its own} -body {
    set figures [figures qfall]
    list [near [dict get $figures access_ns] [dict get $figures access_fall_ns] 0.0] \
         [near [dict get $figures access_fall_ns] $riseKnown 0.001] \
         [near [dict get $figures access_rise_ns] $fallKnown 0.001]
} -result {ok ok ok}

# ------------------------------------------------------------------ failing designs
test model-4.1 {a pulse shorter than the write time fails the bench} -body {
    failsCleanly [runModel [params short_pulse]] {write of word 15 failed.*error:}
} -result ok

test model-4.2 {an offset above the differential gives an unknown Q and fails} -body {
    failsCleanly [runModel [params high_offset]] {error: bit 0 read x}
} -result ok

# ------------------------------------------------------------------ bad parameter files
test model-5.1 {no parameter file given} -body {
    failsCleanly [runModel] {no parameter file}
} -result ok

test model-5.2 {parameter file missing} -body {
    failsCleanly [runModel [params absent]] {cannot open parameter file}
} -result ok

test model-5.3 {a name missing} -body {
    failsCleanly [runModel [params missing_name]] {tau_sense_ns is missing}
} -result ok

test model-5.4 {an unknown name} -body {
    failsCleanly [runModel [params unknown_name]] {unknown parameter t_hold_ns}
} -result ok

test model-5.5 {a garbled value} -body {
    failsCleanly [runModel [params garbled]] {'0.3ns' of t_setup_ns is not a number}
} -result ok

test model-5.6 {a name given twice} -body {
    failsCleanly [runModel [params repeated]] {t_sae_ns is given twice}
} -result ok

test model-5.7 {a value that must be positive is zero} -body {
    failsCleanly [runModel [params zero]] {t_pulse2_ns must be positive}
} -result ok

test model-5.8 {a third field on a line} -body {
    failsCleanly [runModel [params extra_field]] {line 15: expected a name and a value}
} -result ok

# ------------------------------------------------------------------ unknown inputs
test model-7.1 {unknown CE, WE, A and D at an edge reach the memory or Q} -body {
    if {![file isfile $unknownImage]} {
        return "no image: $unknownMessage"
    }
    set status [catch {exec vvp $unknownImage [params known] 2>@1} output]
    set lines {}
    foreach line [split $output \n] {
        if {[regexp {^[^$]*: (ok|Q = .*)$} $line] || [string match "checks = *" $line]} {
            lappend lines $line
        }
    }
    list $status {*}$lines
} -result {0 {known read: ok} {CE unknown, write: ok} {CE unknown, read: ok} {WE unknown, Q: ok} {WE unknown, word: ok} {A unknown, read: ok} {D unknown, word: ok} {checks = 7, failed = 0}}

# ------------------------------------------------------------------ typical file
test model-6.1 {the typical parameter file runs the bench cleanly} -body {
    lassign [runModel +params=[file join $root rtl gwarm_tt.params]] status output
    list $status [regexp -line {^access_ns = [0-9.]+$} $output]
} -result {0 1}

file delete -force $scratch
cleanupTests
