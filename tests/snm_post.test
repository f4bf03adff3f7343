# ------------------------------------------------------------------------------
# snm_post.test  read noise margin post script
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches snm_post.tcl]

if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set scratch [file join $env(TMPDIR) snm_post_[pid]]
} else {
    set scratch [file join /tmp snm_post_[pid]]
}
file delete -force $scratch
file mkdir $scratch

# ------------------------------------------------------------------ utilities
# Piecewise-linear inverter on a 5 mV grid (millivolts in, volts out), flat at
# high up to threshold - 10 mV and flat at low from threshold + 10 mV. The
# forced node follows the sweep exactly.
proc inverter {threshold {high 1200} {low 0}} {
    set lines {}
    for {set x 0} {$x <= 1200} {incr x 5} {
        if {$x <= $threshold - 10} {
            set y $high
        } elseif {$x >= $threshold + 10} {
            set y $low
        } else {
            set y [expr {$high + ($low - $high) * ($x - $threshold + 10) / 20.0}]
        }
        set volts [expr {$x / 1e3}]
        lappend lines [format " %.9e  %.9e  %.9e " $volts $volts [expr {$y / 1e3}]]
    }
    return $lines
}

proc writeFile {path lines} {
    set channel [open $path w]
    if {[llength $lines] > 0} {
        puts $channel [join $lines \n]
    }
    close $channel
}

proc makeCase {name left right} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    if {$left ne "absent"} {
        writeFile [file join $folder snm_left.dat] $left
    }
    if {$right ne "absent"} {
        writeFile [file join $folder snm_right.dat] $right
    }
    return $folder
}

# Returns exit status, standard output and standard error.
proc runPost {args} {
    set errorPath [file join $::scratch stderr.txt]
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2> $errorPath} output options]
    if {$status != 0} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set output ""
            set status -1
        }
    }
    set channel [open $errorPath r]
    set errors [read $channel]
    close $channel
    return [list $status $output $errors]
}

proc figures {output} {
    set result {}
    foreach name {rsnm_mv rsnm_lobe_a_mv rsnm_lobe_b_mv} {
        if {![regexp "(?n)^$name = (\\S+)\$" $output -> value]} {
            return "no $name in output: $output"
        }
        lappend result $value
    }
    return $result
}

proc near {values expected} {
    if {[llength $values] != [llength $expected]} {
        return $values
    }
    foreach value $values target $expected {
        if {![string is double -strict $value] || abs($value - $target) > 1.0} {
            return $values
        }
    }
    return ok
}

proc failsCleanly {result pattern} {
    lassign $result status output errors
    if {$status == 0} {
        return "exit status 0"
    }
    if {[string match *rsnm* $output]} {
        return "figure printed: $output"
    }
    if {![regexp -nocase $pattern $errors]} {
        return "message: $errors"
    }
    return ok
}

# ------------------------------------------------------------------ known answers
# Both inverters switch at 600 mV, so each lobe is bounded by the 590 mV flat.
test snm-known-1 {symmetric steps give 590 mV in both lobes} -body {
    set folder [makeCase symmetric [inverter 600] [inverter 600]]
    lassign [runPost $folder] status output
    list $status [near [figures $output] {590 590 590}]
} -result {0 ok}

test snm-known-2 {folder taken from SIGNOFF_DIR} -setup {
    set folder [makeCase environment [inverter 600] [inverter 600]]
    set env(SIGNOFF_DIR) $folder
} -body {
    lassign [runPost] status output
    list $status [near [figures $output] {590 590 590}]
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result {0 ok}

# ------------------------------------------------------------------ unequal lobes
# Left inverter at 700 mV and right at 500 mV leave 690 mV for Q high and
# 490 mV for Q low. Exchanging the files mirrors the butterfly.
test snm-unequal-1 {smaller lobe is b} -body {
    set folder [makeCase unequal_ab [inverter 700] [inverter 500]]
    lassign [runPost $folder] status output
    list $status [near [figures $output] {490 690 490}]
} -result {0 ok}

test snm-unequal-2 {smaller lobe is a, files exchanged} -body {
    set folder [makeCase unequal_ba [inverter 500] [inverter 700]]
    lassign [runPost $folder] status output
    list $status [near [figures $output] {490 490 690}]
} -result {0 ok}

# ------------------------------------------------------------------ lost state
# A left inverter whose low level of 700 mV stays above the right trip point
# cannot hold Q low, so lobe b is missing.
test snm-monostable-1 {missing lobe b scores zero} -body {
    set folder [makeCase monostable_b [inverter 600 1200 700] [inverter 600]]
    lassign [runPost $folder] status output
    list $status [near [figures $output] {0 590 0}]
} -result {0 ok}

test snm-monostable-2 {missing lobe a scores zero} -body {
    set folder [makeCase monostable_a [inverter 600] [inverter 600 1200 700]]
    lassign [runPost $folder] status output
    list $status [near [figures $output] {0 0 590}]
} -result {0 ok}

# ------------------------------------------------------------------ bad input
test snm-input-1 {missing curve file} -body {
    set folder [makeCase missing absent [inverter 600]]
    failsCleanly [runPost $folder] {missing}
} -result ok

test snm-input-2 {empty curve file} -body {
    set folder [makeCase empty [inverter 600] {}]
    failsCleanly [runPost $folder] {empty}
} -result ok

test snm-input-3 {non-numeric field} -body {
    set lines [lreplace [inverter 600] 40 40 " 2.000000000e-01  2.000000000e-01  abc "]
    set folder [makeCase garbled $lines [inverter 600]]
    failsCleanly [runPost $folder] {line 41.*not a number}
} -result ok

test snm-input-4 {not-a-number from the simulator} -body {
    set lines [lreplace [inverter 600] 40 40 " 2.000000000e-01  2.000000000e-01  nan "]
    set folder [makeCase nan $lines [inverter 600]]
    failsCleanly [runPost $folder] {not a number}
} -result ok

test snm-input-5 {missing column} -body {
    set lines [lreplace [inverter 600] 40 40 " 2.000000000e-01  1.200000000e+00 "]
    set folder [makeCase column $lines [inverter 600]]
    failsCleanly [runPost $folder] {expected 3 fields}
} -result ok

test snm-input-6 {too few points} -body {
    set folder [makeCase short [lrange [inverter 600] 0 4] [inverter 600]]
    failsCleanly [runPost $folder] {at least}
} -result ok

test snm-input-7 {sweep out of order} -body {
    set lines [inverter 600]
    set lines [lreplace $lines 100 101 [lindex $lines 101] [lindex $lines 100]]
    set folder [makeCase order [inverter 600] $lines]
    failsCleanly [runPost $folder] {does not increase}
} -result ok

test snm-input-8 {forced node adrift} -body {
    set lines [lreplace [inverter 600] 40 40 " 2.000000000e-01  1.200000000e+00  0.000000000e+00 "]
    set folder [makeCase adrift [inverter 600] $lines]
    failsCleanly [runPost $folder] {forced node}
} -result ok

test snm-input-9 {no run folder} -setup {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    failsCleanly [runPost] {SIGNOFF_DIR}
} -cleanup {
    array set env $saved
} -result ok

test snm-input-10 {run folder does not exist} -body {
    failsCleanly [runPost [file join $scratch nowhere]] {does not exist}
} -result ok

# ------------------------------------------------------------------ summary
set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
