#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# gwarm_mpv.tcl  MPV write margin command of the write bench
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] mpv.tcl]

set usage "usage: tclsh mpv/gwarm_mpv.tcl DECK\n       tclsh mpv/gwarm_mpv.tcl --vector SENSITIVITY_FILE K"

proc figure {name value} {
    puts [format "%s = %.3f" $name $value]
    flush stdout
}

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        mpv::fail "$name is not set"
    }
    return $::env($name)
}

# Runs one batch of {label folder shifts stage ?variant?} and returns
# label -> result. A variant {deck pattern} takes the place of the context's.
proc run_batch {specs context} {
    dict with context {}
    set jobs {}
    set alters [dict create]
    set patterns [dict create]
    foreach spec $specs {
        lassign $spec label folder shifts stage variant
        set run_deck $deck
        dict set patterns $folder $pattern
        if {$variant ne ""} {
            set run_deck [dict get $variant deck]
            dict set patterns $folder [dict get $variant pattern]
        }
        set lines [mpv::alter_lines $devices $shifts]
        dict set alters $folder $lines
        lappend jobs [list $folder [mpv::compose $header $netlist $run_deck $lines]]
    }

    set logs [mpv::simulate $jobs 2]

    set results [dict create]
    foreach spec $specs {
        lassign $spec label folder shifts stage
        set log [dict get $logs $folder]
        mpv::check_log $log [dict get $alters $folder] $folder
        mpv::check_pattern $log [dict get $patterns $folder] [file join $folder run.log]
        set result [mpv::read_result $log $stage [file join $folder run.log]]
        mpv::note [format "%-24s wm %10.3f ps  flipped %s  pulse %9.3f ps" $label \
            [dict get $result wm_ps] [dict get $result flipped] [dict get $result wl_pulse_ps]]
        dict set results $label $result
    }
    return $results
}

proc print_vector_file {arguments} {
    if {[llength $arguments] != 2} {
        mpv::fail $::usage
    }
    lassign $arguments path k
    set rows [mpv::read_sensitivity $path]
    puts -nonewline [mpv::format_vector $rows [mpv::vector $rows $k]]
}

proc main {arguments} {
    if {[lindex $arguments 0] eq "--vector"} {
        print_vector_file [lrange $arguments 1 end]
        return
    }
    if {[llength $arguments] != 1} {
        mpv::fail $::usage
    }

    # inputs
    set folder [file normalize [environment SIGNOFF_DIR]]
    file mkdir $folder
    set mpv::log_path [file join $folder mpv.log]
    mpv::write_text $mpv::log_path ""
    set start     [pwd]
    set header    [mpv::absolute_includes [mpv::read_text [environment SIGNOFF_HEADER] header] $start]
    set netlist   [mpv::absolute_includes [mpv::read_text [environment SIGNOFF_NETLIST] netlist] $start]
    set deck_text [mpv::read_text [lindex $arguments 0] "write deck"]
    set constants [mpv::mismatch_constants [mpv::kit_mismatch_library]]
    mpv::pattern_lines $deck_text

    set corner {}
    foreach name {CORNER PROCESS VDD TEMP SEED} {
        if {[info exists ::env(SIGNOFF_$name)]} {
            lappend corner "[string tolower $name] $::env(SIGNOFF_$name)"
        }
    }
    mpv::note "write deck [lindex $arguments 0]"
    if {[llength $corner] > 0} {
        mpv::note [join $corner {, }]
    }

    # critical cell
    set cell [mpv::critical_cell $netlist $constants]
    set devices [dict get $cell devices]
    set extracted [expr {[dict get $cell mode] eq "extracted"}]
    set netlist_cells [dict keys [mpv::subcircuits $netlist]]
    set folders [list $start [file dirname [lindex $arguments 0]]]
    mpv::note "critical cell from the [dict get $cell mode] netlist"
    foreach device $devices {
        mpv::note [format "  %-32s %-9s %s w %.3f um  l %.3f um  sigma %.3f mV" \
            [dict get $device path] [dict get $device role] [dict get $device kind] \
            [dict get $device w] [dict get $device l] [expr {1e3 * [dict get $device sigma]}]]
    }
    set context [dict create header $header netlist $netlist deck {} pattern {} devices $devices]

    # nominal write of every pattern, the least margin taken
    set specs {}
    set variants [dict create]
    foreach pattern [mpv::candidate_patterns] {
        set label [format "nominal_cell%s_rest%s" [dict get $pattern data_cell] [dict get $pattern data_rest]]
        set deck [mpv::prepare_deck [mpv::set_pattern $deck_text $pattern] $netlist_cells $extracted $folders]
        dict set variants $label [dict create deck $deck pattern $pattern]
        lappend specs [list $label $folder/$label {} "nominal ($label)" [dict get $variants $label]]
    }
    set candidates [run_batch $specs $context]
    set margins {}
    foreach label [dict keys $variants] {
        lappend margins [list $label [dict get $candidates $label wm_ps]]
    }
    set label [lindex [mpv::worst_pattern $margins] 0]
    set pattern [dict get $variants $label pattern]
    mpv::note [format "pattern data_cell %s, data_rest %s (%s) has the least nominal margin" \
        [dict get $pattern data_cell] [dict get $pattern data_rest] $label]
    figure pattern_data_cell [dict get $pattern data_cell]
    figure pattern_data_rest [dict get $pattern data_rest]
    dict set context deck [dict get $variants $label deck]
    dict set context pattern $pattern

    set nominal [dict get $candidates $label]
    set wm_nominal [dict get $nominal wm_ps]
    mpv::note [format "%-24s wm %10.3f ps  flipped %s  pulse %9.3f ps" nominal \
        $wm_nominal [dict get $nominal flipped] [dict get $nominal wl_pulse_ps]]
    figure wm_nominal_ps $wm_nominal

    # one sigma each way
    set specs {}
    foreach device $devices {
        set path [dict get $device path]
        set sigma [dict get $device sigma]
        foreach {sign label} {1 plus -1 minus} {
            set name [dict get $device name]_$label
            set stage [format "%s %s one sigma" $path [expr {$sign > 0 ? "+" : "-"}]]
            lappend specs [list $name $folder/$name [dict create $path [expr {$sign * $sigma}]] $stage]
        }
    }
    set perturbed [run_batch $specs $context]

    # sensitivity file, then the vector read back from it
    set rows {}
    foreach device $devices {
        set name [dict get $device name]
        lappend rows [dict merge $device [dict create \
            plus  [dict get $perturbed ${name}_plus wm_ps] \
            minus [dict get $perturbed ${name}_minus wm_ps]]]
    }
    set sensitivity [file join $folder sensitivity.txt]
    mpv::write_sensitivity $sensitivity $rows
    set rows [mpv::read_sensitivity $sensitivity]
    set listed {}
    foreach row $rows {
        lappend listed [dict get $row path]
    }
    foreach device $devices {
        if {[dict get $device path] ni $listed} {
            mpv::fail "sensitivity file $sensitivity has no row for [dict get $device path]"
        }
    }

    # vectors at k = 4 and 4.5
    foreach {k label figure_name} {4 k4 wm_mpv4_ps 4.5 k45 wm_mpv45_ps} {
        set vector [mpv::vector $rows $k]
        mpv::write_text [file join $folder vector_$label.txt] [mpv::format_vector $rows $vector]
        set estimate [expr {$wm_nominal - $k * [dict get $vector metric_sigma]}]
        mpv::note [format "k = %s  s_M %.3f ps  linear estimate %.3f ps" $k [dict get $vector metric_sigma] $estimate]

        set result [dict get [run_batch [list [list $label $folder/$label [dict get $vector shifts] vector]] $context] $label]
        set margin [dict get $result wm_ps]
        if {![dict get $result flipped]} {
            mpv::note "the write did not flip at k = $k, the margin is the word-line fall less the end of the run"
        }
        figure $figure_name $margin

        if {$label eq "k4"} {
            set pulse [dict get $result wl_pulse_ps]
            figure wl_pulse_ps $pulse
            figure wl_pulse_min_ps [expr {$pulse - ($margin - 50.0)}]
            if {![dict get $result flipped]} {
                mpv::note "wl_pulse_min_ps is only a lower bound because the cell did not flip"
            }
        }
    }
}

if {[catch {main $argv} message options]} {
    if {[dict get $options -errorcode] eq "MPV"} {
        mpv::note "error: $message"
    } else {
        mpv::note "error: [dict get $options -errorinfo]"
    }
    exit 1
}
exit 0
