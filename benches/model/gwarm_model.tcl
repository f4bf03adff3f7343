#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# gwarm_model.tcl  model parameters, model read and transistor read
# ------------------------------------------------------------------------------

set bench_folder [file dirname [file normalize [info script]]]
source [file join $bench_folder model.tcl]

set log_path    ""
set block_decks {path ctrl sense_delay cell}
set read_deck   benches/read.sp
set model_files {rtl/gwarm.sv rtl/gwarm_ctrl.sv benches/model/gwarm_access_tb.sv}

proc figure {name value} {
    puts [format "%s = %.4f" $name $value]
    flush stdout
}

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        model::fail "$name is not set"
    }
    return $::env($name)
}

proc note {message} {
    puts stderr "model: $message"
    if {$::log_path ne ""} {
        set channel [open $::log_path a]
        puts $channel $message
        close $channel
    }
}

proc log_parameters {parameters} {
    dict for {name value} $parameters {
        note [format "%-16s %.6g" $name $value]
    }
}

# ------------------------------------------------------------------------------
# Deck composition
# ------------------------------------------------------------------------------

# The MPV tool's deck composition: the header and netlist supply the models
# and the signed-off cells, the synthesised sequencer stays an include, and
# wiring and initial conditions are inlined so that their probes can be
# renamed for the extracted array.
proc prepare_deck {path netlist_cells extracted root} {
    set text [mpv::read_text $path "deck"]
    if {[catch {mpv::prepare_deck $text $netlist_cells $extracted [list $root]} deck options]} {
        if {[dict get $options -errorcode] eq "MPV"} {
            model::fail "$path: $deck"
        }
        return -options $options $deck
    }
    return $deck
}

# ------------------------------------------------------------------------------
# Model run
# ------------------------------------------------------------------------------

proc run_model {folder parameters_path root} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            model::fail "$tool is not on PATH"
        }
    }
    set sources [lmap file $::model_files {file join $root $file}]
    set image [file join $folder model.vvp]
    set log_path [file join $folder model.log]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        mpv::write_text $log_path $message
        model::fail "iverilog failed on the model: $message"
    }
    set status [catch {exec vvp -n $image +params=$parameters_path 2>@1} log]
    mpv::write_text $log_path $log
    if {$status} {
        model::fail "the model's read failed (see $log_path): [lindex [split $log \n] end]"
    }
    return $log
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc main {} {
    set root [pwd]
    set folder [file normalize [environment SIGNOFF_DIR]]
    file mkdir $folder
    set ::log_path [file join $folder bench.log]
    mpv::write_text $::log_path ""

    set header  [mpv::absolute_includes [mpv::read_text [environment SIGNOFF_HEADER] header] $root]
    set netlist [mpv::absolute_includes [mpv::read_text [environment SIGNOFF_NETLIST] netlist] $root]
    set vdd [environment SIGNOFF_VDD]
    if {![mpv::is_finite $vdd] || $vdd <= 0} {
        model::fail "SIGNOFF_VDD is '$vdd'"
    }
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unnamed"}]
    note "corner $corner, vdd $vdd V"

    # netlist cells
    set subcircuits [mpv::subcircuits $netlist]
    set constants [mpv::mismatch_constants [mpv::kit_mismatch_library]]
    set critical [mpv::critical_cell $netlist $constants]
    set extracted [expr {[dict get $critical mode] eq "extracted"}]
    note "array from the [dict get $critical mode] netlist"
    if {![dict exists $subcircuits gwarm_sense]} {
        model::fail "the netlist has no gwarm_sense"
    }

    # block decks and the transistor read, one at a time on one core
    set jobs {}
    foreach name $::block_decks {
        set deck [prepare_deck [file join $::bench_folder $name.sp] [dict keys $subcircuits] $extracted $root]
        lappend jobs [list [file join $folder $name] [mpv::compose $header $netlist $deck {}]]
    }
    set deck [prepare_deck [file join $root $::read_deck] [dict keys $subcircuits] $extracted $root]
    set jobs [linsert $jobs 1 [list [file join $folder read] [mpv::compose $header $netlist $deck {}]]]
    set logs [mpv::simulate $jobs 1]

    set figures [dict create]
    foreach name [concat $::block_decks read] {
        set log [dict get $logs [file join $folder $name]]
        set fatal [mpv::fatal_line $log]
        if {$fatal ne ""} {
            model::fail "ngspice error in the $name deck: $fatal"
        }
        dict set figures $name [model::figures $log "$name deck"]
    }

    # parameters, each group logged as soon as it is read, so that a deck with
    # missing events leaves the other groups in the log
    set parameters [dict create vdd_v $vdd]
    dict set parameters i_cell_ua [model::cell_current [dict get $figures cell] $vdd]
    dict set parameters tau_sense_ns [model::tau_sense [dict get $figures sense_delay]]
    set devices [model::subcircuit_devices [lindex [dict get $subcircuits gwarm_sense] 1]]
    dict set parameters offset_mv [model::offset_mv $devices $constants]
    log_parameters $parameters
    set group [model::ctrl_parameters [dict get $figures ctrl]]
    log_parameters $group
    set parameters [dict merge $parameters $group]
    set group [model::path_parameters [dict get $figures path] \
        [dict get $parameters i_cell_ua] [dict get $parameters tau_sense_ns]]
    log_parameters $group
    set parameters [dict merge $parameters $group]

    set parameters_path [file join $folder gwarm.params]
    mpv::write_text $parameters_path [model::format_parameters $parameters [list \
        "GWARM model parameters at corner $corner, $vdd V" \
        "Written by benches/model/gwarm_model.tcl from its block decks" \
        "(array from the [dict get $critical mode] netlist)."]]

    # model and transistors
    set model [model::figures [run_model $folder $parameters_path $root] "model"]
    set read [dict get $figures read]
    set model_ns [model::value $model access_ns "model"]
    set transistor_ns [model::value $read t_access_ns "transistor read deck"]
    set transistor_dv [model::value $read dv_bl_mv "transistor read deck"]

    figure access_error_pct [model::access_error_pct $model_ns $transistor_ns]
    figure access_model_ns $model_ns
    figure access_transistor_ns $transistor_ns
    figure dv_bl_model_mv [model::value $model dv_bl_mv "model"]
    figure dv_bl_transistor_mv $transistor_dv
    figure write_margin_model_ps [model::value $model write_margin_ps "model" 0]
}

if {[catch {main} message options]} {
    set code [dict get $options -errorcode]
    if {$code eq "MODEL" || $code eq "MPV"} {
        note "error: $message"
    } else {
        note "error: [dict get $options -errorinfo]"
    }
    exit 1
}
exit 0
