# ------------------------------------------------------------------------------
# reports.tcl  readers for the flow's timing and route reports
# ------------------------------------------------------------------------------

namespace eval flow_reports {}

proc flow_reports::read_text {path} {
    if {![file isfile $path]} {
        error "report $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------- timing
# The corner report holds a "== setup" and a "== hold" section, each with the
# worst path of every path group. A section's worst slack is the least of its
# paths' slacks.
proc flow_reports::section_slack {text section corner path} {
    set lines [split $text "\n"]
    set start [lsearch -exact $lines "== $section"]
    if {$start < 0} {
        error "$path has no $section section"
    }
    set worst ""
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[string match "== *" $line]} {
            break
        }
        if {[regexp {^\s*Corner:\s*(\S+)\s*$} $line -> found] && $found ne $corner} {
            error "$path: $section path is timed at corner $found, not $corner"
        }
        if {[string first "No paths found" $line] >= 0} {
            error "$path: no $section paths found"
        }
        if {[string first "slack (" $line] < 0} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value state]
                || ![string is double -strict $value]} {
            error "$path: cannot parse the $section slack line '[string trim $line]'"
        }
        if {($state eq "MET") != ($value >= 0.0)} {
            error "$path: $section slack $value is marked $state"
        }
        set value [expr {double($value)}]
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    if {$worst eq ""} {
        error "$path: the $section section has no slack line"
    }
    return $worst
}

proc flow_reports::corner_slack {path corner} {
    set text [read_text $path]
    if {![regexp -line {^Corner: (\S+)$} $text -> found] || $found ne $corner} {
        error "$path is not the report of corner $corner"
    }
    return [dict create \
        setup [section_slack $text setup $corner $path] \
        hold  [section_slack $text hold  $corner $path]]
}

proc flow_reports::worst_slack {slacks} {
    return [expr {min([dict get $slacks setup], [dict get $slacks hold])}]
}

# ---------------------------------------------------------------- routing
proc flow_reports::route_violations {path} {
    set text [read_text $path]
    set key detailedroute__route__drc_errors
    set count [regexp -all "\"$key\"" $text]
    if {$count != 1} {
        error "$path holds $key $count times, not once"
    }
    if {![regexp "\"$key\"\\s*:\\s*(\[^,\}\\s\]+)" $text -> value]
            || ![string is digit -strict $value]} {
        error "$path: cannot parse the value of $key"
    }
    return [scan $value %d]
}
