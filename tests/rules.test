# ------------------------------------------------------------------------------
# rules.test  LU.b and wide-metal rule script
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root layout rules.py]
set cases  [file join $root tests cases]

if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set scratch [file join $env(TMPDIR) rules_[pid]]
} else {
    set scratch [file join /tmp rules_[pid]]
}
file delete -force $scratch
file mkdir $scratch

# The script needs a Python that carries the klayout module. Without one
# every test fails rather than being skipped.
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
} else {
    set python [lindex [auto_execok python3] 0]
}

# ------------------------------------------------------------------ utilities
# Returns exit status, standard output and standard error.
proc runRules {args} {
    if {$::python eq ""} {
        return [list -1 "" "no Python found"]
    }
    set errorPath [file join $::scratch stderr.txt]
    set status [catch {exec $::python $::script {*}$args 2> $errorPath} output options]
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

proc layout {name} {
    return [file join $::cases rules_$name.cif]
}

# Exit status and the lines printed, with runs of blanks squeezed
proc report {args} {
    lassign [runRules {*}$args] status output errors
    set lines {}
    foreach line [split [string trim $output] \n] {
        lappend lines [regsub -all {\s+} [string trim $line] " "]
    }
    if {$status != 0} {
        lappend lines $errors
    }
    return [list $status {*}$lines]
}

proc failsCleanly {result pattern} {
    lassign $result status output errors
    if {$status <= 0} {
        return "exit status $status"
    }
    if {[string match "*violations*" $output]} {
        return "count printed: $output"
    }
    if {![regexp -nocase $pattern $errors]} {
        return "message: $errors"
    }
    return ok
}

# ------------------------------------------------------------------ planted violations
# The tie ends at x = 1 um, so N+ diffusion from 15 to 25 um is uncovered
# from 21 um on. The P+ diffusion without a contact and the N+ diffusion
# inside the well must change nothing.
test rules-lub-1 {N+ beyond 20 um of the only contacted tie} -body {
    report [layout lub]
} -result {0 {LU.b Activ (21.000, 0.000) (25.000, 1.000)} {rules: LU.b 1, wide-metal 0 violations}}

test rules-metal1-1 {Metal1 0.2 um beside a 0.5 um line over 1.5 um} -body {
    report [layout metal1]
} -result {0 {M1.e Metal1 (0.500, 0.000) (0.700, 1.500) space 0.200} {rules: LU.b 0, wide-metal 1 violations}}

test rules-metal2-1 {Metal2 0.2 um below a 0.6 um line over 1.5 um} -body {
    report [layout metal2]
} -result {0 {M2.e Metal2 (0.000, 0.200) (1.500, 0.400) space 0.200} {rules: LU.b 0, wide-metal 1 violations}}

# Both lines are wide, so each reports the gap, and it counts once.
test rules-metal3-1 {Metal3 0.5 um between 12 um lines over 15 um} -body {
    report [layout metal3_wide]
} -result {0 {M3.f Metal3 (12.000, 0.000) (12.500, 15.000) space 0.500} {rules: LU.b 0, wide-metal 1 violations}}

test rules-topmetal2-1 {TopMetal2 4 um beside a 6 um line over 60 um} -body {
    report [layout topmetal2]
} -result {0 {TM2.bR TopMetal2 (6.000, 0.000) (10.000, 60.000) space 4.000} {rules: LU.b 0, wide-metal 1 violations}}

# One gap, 0.15 um over its lower half and 0.2 um over its upper half, and
# the same gap upside down. Each reports its narrowest space.
test rules-metal1-2 {narrowest space of a stepped gap, in both orders} -body {
    report [layout metal1_step]
} -result {0 {M1.e Metal1 (0.500, 0.000) (0.700, 4.000) space 0.150} {M1.e Metal1 (20.500, 0.000) (20.700, 4.000) space 0.150} {rules: LU.b 0, wide-metal 2 violations}}

# ------------------------------------------------------------------ near misses
# Tie 19.9 um away, spaces of exactly 0.22, 0.24, 0.6 and 5 um, lines of
# exactly 0.3, 0.39, 10 and 5 um, runs of exactly 1, 10 and 50 um.
test rules-clean-1 {every near miss on the legal side} -body {
    report [layout clean]
} -result {0 {rules: LU.b 0, wide-metal 0 violations}}

# ------------------------------------------------------------------ hierarchy
test rules-hierarchy-1 {a placed cell is checked at each placement} -body {
    report [layout hierarchy]
} -result {0 {M1.e Metal1 (0.500, 0.000) (0.700, 1.500) space 0.200} {M1.e Metal1 (0.500, 10.000) (0.700, 11.500) space 0.200} {rules: LU.b 0, wide-metal 2 violations}}

test rules-hierarchy-2 {named top cell} -body {
    report [layout hierarchy] pair
} -result {0 {M1.e Metal1 (0.500, 0.000) (0.700, 1.500) space 0.200} {rules: LU.b 0, wide-metal 1 violations}}

# ------------------------------------------------------------------ bad input
test rules-input-1 {missing file} -body {
    failsCleanly [runRules [file join $scratch nowhere.gds]] {cannot read}
} -result ok

test rules-input-2 {file cut off inside a polygon} -body {
    failsCleanly [runRules [layout garbled]] {cannot read}
} -result ok

test rules-input-3 {cell without shapes} -body {
    failsCleanly [runRules [layout empty]] {empty}
} -result ok

test rules-input-4 {top cell not in the layout} -body {
    failsCleanly [runRules [layout clean] nosuch] {no cell named nosuch}
} -result ok

test rules-input-5 {two top cells and none named} -body {
    failsCleanly [runRules [layout two_tops]] {2 top cells}
} -result ok

test rules-input-6 {no layout given} -body {
    failsCleanly [runRules] {usage}
} -result ok

# ------------------------------------------------------------------ summary
set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
