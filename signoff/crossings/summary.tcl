# ------------------------------------------------------------------------------
# summary.tcl  table of the corner-crossing runs
# ------------------------------------------------------------------------------

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh summary.tcl FOLDER CASES BENCHES"
    exit 2
}
lassign $argv folder cases benches

set root   [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set config [file join $root signoff crossings gwarm_crossings.toml]

# ------------------------------------------------------------------ figures
set shown {
    snm   {rsnm_mv}
    sense {offset_mv}
    write {flipped wm_ps wl_pulse_ps}
    read  {t_access_ns dv_bl_mv}
}

# ------------------------------------------------------------------ cases
proc readCases {path} {
    if {[catch {open $path r} channel]} {
        puts stderr "summary: cannot read $path"
        exit 2
    }
    set text [read $channel]
    close $channel

    set result {}
    foreach block [lrange [split [string map {"\[\[corner\]\]" \x01} $text] \x01] 1 end] {
        set entry {}
        foreach line [split $block \n] {
            if {[string match {\[*} $line]} break
            if {[regexp {^\s*(\w+)\s*=\s*"?([^"#]*?)"?\s*(#.*)?$} $line -> key value]} {
                dict set entry $key $value
            }
        }
        if {[dict exists $entry name]} {
            dict set result [dict get $entry name] $entry
        }
    }
    return $result
}

proc describe {entry} {
    set text "[dict get $entry process], [format %.2f [dict get $entry vdd]] V, [dict get $entry temp] C"
    if {[dict exists $entry res]} {
        append text ", RC [dict get $entry res]"
    }
    return $text
}

proc readFile {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set known [readCases $config]

# ------------------------------------------------------------------ runs
set rows    {}
set failed  0
foreach case $cases {
    if {![dict exists $known $case]} {
        puts stderr "summary: case $case is not a corner of $config"
        exit 2
    }
    foreach bench $benches {
        set log  [file join $folder $case.$bench.log]
        set code [file join $folder $case.$bench.rc]
        set figures {}
        set result  "works"

        if {![file exists $log] || ![file exists $code]} {
            set result "did not run"
        } elseif {[set status [string trim [readFile $code]]] ne "0"} {
            set result "failed (exit $status)"
        } elseif {[llength [set found [regexp -all -inline -line "^$bench ${case}(?: (\\S+))?: (.*)\$" [readFile $log]]]] == 0} {
            set result "no figures"
        } elseif {[llength $found] > 3} {
            set result "more than one run"
        } elseif {[regexp {temp=(\S+)} [lindex $found 1] -> temp]
                  && $temp != [dict get $known $case temp]} {
            set result "run at $temp C"
        } else {
            set line [lindex $found 2]
            foreach pair [split $line ,] {
                if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} {
                    dict set figures $name $value
                }
            }
            foreach name [dict get $shown $bench] {
                if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
                    set result "no $name"
                }
            }
        }

        if {$result ne "works"} {
            incr failed
            lappend rows [list $case $bench "" $result]
            continue
        }

        set text {}
        foreach name [dict get $shown $bench] {
            lappend text "$name = [dict get $figures $name]"
        }
        lappend rows [list $case $bench [join $text ", "] $result]
    }
}

# ------------------------------------------------------------------ table
set lines {}
lappend lines "# Corner crossings" ""
lappend lines "Each block's shortest bench was run once, nominal (no mismatch), by `make crossings`, on the"
lappend lines "netlists that the sign-off configuration selects (each run's log names schematic or layout)."
lappend lines ""
lappend lines "| Case | Corner | Bench | Figures | Result |"
lappend lines "|---|---|---|---|---|"
foreach row $rows {
    lassign $row case bench text result
    lappend lines "| $case | [describe [dict get $known $case]] | $bench | $text | $result |"
}
lappend lines "" "crossings: [llength $rows] runs, $failed failed"

set channel [open [file join $folder summary.md] w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]

exit [expr {$failed > 0 ? 1 : 0}]
