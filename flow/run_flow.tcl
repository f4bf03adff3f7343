# ------------------------------------------------------------------------------
# run_flow.tcl  stock OpenROAD flow of gwarm_ctrl and its figures
# ------------------------------------------------------------------------------

set flow_dir [file dirname [file normalize [info script]]]
source [file join $flow_dir reports.tcl]

proc fail {message} {
    puts stderr "flow: error: $message"
    exit 1
}

# ---------------------------------------------------------------- setup
if {![info exists ::env(FLOW_HOME)] || ![file isfile [file join $::env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME must name the OpenROAD flow's folder"
}
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $::env(SIGNOFF_DIR)]
} else {
    set work [file normalize [file join $flow_dir .. build flow]]
}

set design  gwarm_ctrl
set corners {slow fast}
set subpath [file join ihp-sg13g2 $design base]

# A run always starts clean, so no report of an earlier run can be read.
foreach folder {results logs reports objects} {
    file delete -force [file join $work $folder $subpath]
}
file mkdir $work
set log [file join $work flow.log]

# ---------------------------------------------------------------- flow
set start [clock milliseconds]
set status [catch {
    exec make -C $::env(FLOW_HOME) \
        DESIGN_CONFIG=[file join $flow_dir config.mk] \
        WORK_HOME=$work \
        NUM_CORES=1 \
        >& $log
} message]
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
puts [format "flow: the stock flow ran for %.0f s, log in %s" $seconds $log]

if {$status} {
    if {[file isfile $log]} {
        set channel [open $log r]
        set lines [split [string trimright [read $channel]] "\n"]
        close $channel
        puts stderr [join [lrange $lines end-19 end] "\n"]
    }
    fail "the stock flow failed: [lindex [split $message \n] 0]"
}

# ---------------------------------------------------------------- figures
set reports [file join $work reports $subpath]
set logs    [file join $work logs $subpath]

if {[catch {
    foreach corner $corners {
        set slacks [flow_reports::corner_slack [file join $reports 6_finish_$corner.rpt] $corner]
        puts [format "flow: %s corner, worst setup slack %.4f ns, worst hold slack %.4f ns" \
            $corner [dict get $slacks setup] [dict get $slacks hold]]
        dict set worst $corner [flow_reports::worst_slack $slacks]
    }
    set violations [flow_reports::route_violations [file join $logs 5_2_route.json]]
} message]} {
    fail $message
}

puts [format "slack_slow_ns = %.4f" [dict get $worst slow]]
puts [format "slack_fast_ns = %.4f" [dict get $worst fast]]
puts "route_violations = $violations"
