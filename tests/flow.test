# ------------------------------------------------------------------------------
# flow.test  report readers and failures of the flow script
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases]
set script [file join $root flow run_flow.tcl]
source [file join $root flow reports.tcl]

if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set scratch [file join $env(TMPDIR) flow_[pid]]
} else {
    set scratch [file join /tmp flow_[pid]]
}
file delete -force $scratch
file mkdir $scratch

# ------------------------------------------------------------------ utilities
proc slacks {name corner} {
    set slacks [flow_reports::corner_slack [file join $::cases flow_$name.rpt] $corner]
    return [list [dict get $slacks setup] [dict get $slacks hold] \
        [flow_reports::worst_slack $slacks]]
}

proc violations {name} {
    return [flow_reports::route_violations [file join $::cases flow_$name.json]]
}

# Runs the flow script with the given environment variables and returns its
# exit status and the last line that it printed.
proc runScript {settings} {
    set saved {}
    foreach {name value} $settings {
        if {[info exists ::env($name)]} {
            lappend saved $name $::env($name)
        } else {
            lappend saved $name ""
        }
        set ::env($name) $value
    }
    set status [catch {exec [info nameofexecutable] $::script 2>@1} output options]
    foreach {name value} $saved {
        if {$value eq ""} {
            unset ::env($name)
        } else {
            set ::env($name) $value
        }
    }

    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $status [lindex [split [string trim $output] \n] end]]
}

# Runs the flow script against a stand-in flow folder whose Makefile runs the
# given recipe.
proc runFlow {recipe} {
    set home [file join $::scratch home]
    file mkdir $home
    set channel [open [file join $home Makefile] w]
    puts $channel "all:\n\t$recipe"
    close $channel
    return [runScript [list FLOW_HOME $home SIGNOFF_DIR [file join $::scratch work]]]
}

# ------------------------------------------------------------------ timing reports
test known_slow {setup, negative hold and their worst, with signs} -body {
    slacks slow_known slow
} -result {0.2376 -0.0412 -0.0412}

test setup_violated {a violated setup slack keeps its sign} -body {
    slacks slow_setup_violated slow
} -result {-0.3445 0.491 -0.3445}

test setup_worse {setup below hold gives the setup slack} -body {
    slacks fast_setup_worse fast
} -result {0.125 0.25 0.125}

test hold_worse {hold below setup gives the hold slack} -body {
    slacks fast_hold_worse fast
} -result {0.25 0.125 0.125}

test missing_report {a missing report fails} -body {
    slacks nosuch slow
} -returnCodes error -match glob -result {report * is missing}

test garbled_slack {a garbled slack line fails} -body {
    slacks garbled_slack slow
} -returnCodes error -match glob -result {*cannot parse the setup slack line '0.2x76   slack (MET)'}

test missing_section {a report without its hold section fails} -body {
    slacks no_hold slow
} -returnCodes error -match glob -result {*has no hold section}

test no_paths {a section without paths fails} -body {
    slacks no_paths fast
} -returnCodes error -match glob -result {*no setup paths found}

test wrong_corner {a report read as another corner fails} -body {
    slacks slow_known fast
} -returnCodes error -match glob -result {*is not the report of corner fast}

test mixed_corner {a path timed at another corner fails} -body {
    slacks mixed_corner slow
} -returnCodes error -match glob -result {*timed at corner fast, not slow}

test sign_state {a negative slack marked MET fails} -body {
    slacks sign_state slow
} -returnCodes error -match glob -result {*slack -0.2376 is marked MET}

# ------------------------------------------------------------------ route metrics
test route_known {the final count, not an iteration's} -body {
    violations route_known
} -result 3

test route_clean {a clean route reads zero} -body {
    violations route_clean
} -result 0

test route_garbled {a count that is not a number fails} -body {
    violations route_garbled
} -returnCodes error -match glob -result {*cannot parse the value of detailedroute__route__drc_errors}

test route_absent {metrics without the final count fail} -body {
    violations route_absent
} -returnCodes error -match glob -result {*holds detailedroute__route__drc_errors 0 times, not once}

test route_missing {a missing metrics file fails} -body {
    violations nosuch
} -returnCodes error -match glob -result {report * is missing}

# ------------------------------------------------------------------ script
test flow_fails {a failing flow stops the script} -body {
    runFlow "exit 2"
} -match glob -result {1 {flow: error: the stock flow failed*}}

test no_reports {a flow that leaves no reports fails} -body {
    runFlow "true"
} -match glob -result {1 {flow: error: report */6_finish_slow.rpt is missing}}

test no_flow_home {a missing flow folder fails} -body {
    runScript [list FLOW_HOME [file join $::scratch nokit] SIGNOFF_DIR [file join $::scratch work]]
} -result {1 {flow: error: FLOW_HOME must name the OpenROAD flow's folder}}

file delete -force $scratch
cleanupTests
