# ------------------------------------------------------------------------------
# logic.test  logic bench script on stand-in benches
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches logic run_logic.tcl]
set cases  [file join $root tests cases]

if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set scratch [file join $env(TMPDIR) logic_[pid]]
} else {
    set scratch [file join /tmp logic_[pid]]
}
file delete -force $scratch

# ------------------------------------------------------------------ utilities
# A project tree of its own for each run, with the stand-ins in place of the
# model, the sequencer and the two benches. Returns exit status, standard
# output and standard error.
proc runScript {logicBench resetBench {withParams 1} {signoffDir ""}} {
    set tree [file join $::scratch tree]
    file delete -force $tree
    file mkdir [file join $tree rtl] [file join $tree benches logic]
    file copy [file join $::cases logic_stub_model.sv] [file join $tree rtl gwarm.sv]
    file copy [file join $::cases logic_stub_ctrl.sv] [file join $tree rtl gwarm_ctrl.sv]
    if {$withParams} {
        file copy [file join $::root rtl gwarm_tt.params] [file join $tree rtl gwarm_tt.params]
    }
    file copy [file join $::cases $logicBench] [file join $tree benches logic gwarm_logic_tb.sv]
    file copy [file join $::cases $resetBench] [file join $tree benches logic gwarm_reset_tb.sv]

    set errorPath [file join $::scratch stderr.txt]
    set command [list tclsh $::script 2> $errorPath]
    if {$signoffDir ne ""} {
        set command [list env SIGNOFF_DIR=$signoffDir {*}$command]
    } else {
        set command [list env -u SIGNOFF_DIR {*}$command]
    }
    set here [pwd]
    cd $tree
    set status [catch {exec {*}$command} output options]
    cd $here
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
    return [list $status [string trim $output] [string trim $errors]]
}

proc failsCleanly {result pattern} {
    lassign $result status output errors
    if {$status <= 0} {
        return "exit status $status"
    }
    if {[string match "*failures = *" $output]} {
        return "figure printed: $output"
    }
    if {![regexp -nocase $pattern $errors]} {
        return "message: $errors"
    }
    return ok
}

# ------------------------------------------------------------------ figures
test logic-1.1 {clean stand-ins: both figures and nothing else on stdout} -body {
    lassign [runScript logic_clean_tb.sv reset_clean_tb.sv] status output errors
    list $status $output
} -result {0 {failures = 0
unknown_outputs = 0}}

test logic-1.2 {a count above zero is passed through} -body {
    lassign [runScript logic_failing_tb.sv reset_clean_tb.sv] status output errors
    list $status $output
} -result {0 {failures = 3
unknown_outputs = 0}}

test logic-1.3 {diagnostics go to stderr} -body {
    lassign [runScript logic_clean_tb.sv reset_clean_tb.sv] status output errors
    set errors
} -result {logic: 10 reads, 10 writes}

test logic-1.4 {SIGNOFF_DIR receives the images and logs} -body {
    set out [file join $::scratch signoff]
    file delete -force $out
    file mkdir $out
    lassign [runScript logic_clean_tb.sv reset_clean_tb.sv 1 $out] status output errors
    list $status [lsort [glob -nocomplain -tails -directory $out *]] \
         [file exists [file join $::scratch tree build]]
} -result {0 {logic.log logic.vvp reset.log reset.vvp} 0}

# ------------------------------------------------------------------ failures
test logic-2.1 {figure not a count} -body {
    failsCleanly [runScript logic_garbled_tb.sv reset_clean_tb.sv] {failures = 'x', not a count}
} -result ok

test logic-2.2 {figure missing} -body {
    failsCleanly [runScript logic_silent_tb.sv reset_clean_tb.sv] {printed failures 0 times}
} -result ok

test logic-2.3 {figure printed twice} -body {
    failsCleanly [runScript logic_twice_tb.sv reset_clean_tb.sv] {printed failures 2 times}
} -result ok

test logic-2.4 {run stopped by \$fatal} -body {
    failsCleanly [runScript logic_fatal_tb.sv reset_clean_tb.sv] {run of .*gwarm_logic_tb.sv failed}
} -result ok

test logic-2.5 {compile error} -body {
    failsCleanly [runScript logic_syntax_tb.sv reset_clean_tb.sv] {compile of .*gwarm_logic_tb.sv failed}
} -result ok

test logic-2.6 {parameter file missing} -body {
    failsCleanly [runScript logic_clean_tb.sv reset_clean_tb.sv 0] {rtl/gwarm_tt.params is missing}
} -result ok

test logic-2.7 {reset figure missing} -body {
    lassign [runScript logic_clean_tb.sv logic_clean_tb.sv] status output errors
    list $status [regexp {printed unknown_outputs 0 times} $errors]
} -result {1 1}

file delete -force $scratch
cleanupTests
