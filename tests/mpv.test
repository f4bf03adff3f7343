#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# mpv.test  tcltest suite of the MPV tool
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set tool    [file join $root mpv gwarm_mpv.tcl]
set cases   [file join $root tests cases]
set bitcell [file join $root tests cases mpv_bitcell.spice]
source [file join $root mpv mpv.tcl]

set temporary /tmp
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set temporary $env(TMPDIR)
}
set scratch [file join $temporary mpv_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# ------------------------------------------------------------------------------
# Utilities
# ------------------------------------------------------------------------------

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Runs the tool with extra environment entries; returns {exit stdout stderr}.
proc run_tool {arguments {environment {}}} {
    global tool scratch env
    set saved [dict create]
    foreach {name value} $environment {
        if {[info exists env($name)]} {
            dict set saved $name [list 1 $env($name)]
        } else {
            dict set saved $name [list 0 {}]
        }
        if {$value eq ""} {
            unset -nocomplain env($name)
        } else {
            set env($name) $value
        }
    }
    set errors [file join $scratch stderr.txt]
    set standard [file join $scratch stdout.txt]
    set code [catch {exec tclsh $tool {*}$arguments > $standard 2> $errors} message options]
    dict for {name state} $saved {
        lassign $state present value
        if {$present} {
            set env($name) $value
        } else {
            unset -nocomplain env($name)
        }
    }
    set status 0
    if {$code} {
        set status -1
        set detail [dict get $options -errorcode]
        if {[lindex $detail 0] eq "CHILDSTATUS"} {
            set status [lindex $detail 2]
        }
    }
    return [list $status [slurp $standard] [slurp $errors]]
}

# Sensitivity rows of a linear metric m = m0 + sum G_i du_i.
# Each spec is {path kind w l sigma G*sigma in ps}.
proc linear_rows {m0 specs} {
    set rows {}
    foreach spec $specs {
        lassign $spec path kind width length sigma step
        lappend rows [dict create path $path kind $kind w $width l $length sigma $sigma \
            plus [expr {$m0 + $step}] minus [expr {$m0 - $step}]]
    }
    return $rows
}

# Reads the device table that --vector prints: path -> shift in volts.
proc vector_output {text} {
    set shifts [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 5 && [lindex $fields 0] ne "device"} {
            dict set shifts [lindex $fields 0] [lindex $fields 3]
        } elseif {[llength $fields] == 2} {
            dict set shifts [lindex $fields 0] [lindex $fields 1]
        }
    }
    return $shifts
}

proc within {value expected fraction} {
    return [expr {abs($value - $expected) <= $fraction * abs($expected)}]
}

proc figures {text} {
    set result {}
    foreach line [split [string trim $text] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            lappend result $name $value
        } else {
            lappend result BAD_LINE $line
        }
    }
    return $result
}

# Header and netlist as signoff would hand them over
proc signoff_inputs {folder array_file} {
    global env bitcell
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set header [spill [file join $folder header.spice] \
        ".lib $models mos_sf\n.option seed=1\n.temp -40\n.param vdd=1.08\n"]
    set netlist [spill [file join $folder netlist.spice] "[slurp $array_file]\n[slurp $bitcell]"]
    return [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_DIR [file join $folder run] \
        SIGNOFF_CORNER sf SIGNOFF_PROCESS sf SIGNOFF_VDD 1.08 SIGNOFF_TEMP -40 SIGNOFF_SEED 1]
}

set kit_sigma {nmos 0.0039 pmos 0.0022}
set sigma_pass_gate [expr {0.0039 / sqrt(0.15 * 0.13)}]
set sigma_pull_down [expr {0.0039 / sqrt(0.30 * 0.13)}]
set sigma_pull_up   [expr {0.0022 / sqrt(0.15 * 0.20)}]

# Six devices whose G*sigma (4, 2, 2, 1, 10, 10 times 2 ps) give s_M = 30 ps
set linear_specs [list \
    [list xarray.xcell_15_15.xpgl nmos 0.15 0.13 $sigma_pass_gate -20.0] \
    [list xarray.xcell_15_15.xpgr nmos 0.15 0.13 $sigma_pass_gate -8.0] \
    [list xarray.xcell_15_15.xpdl nmos 0.30 0.13 $sigma_pull_down 4.0] \
    [list xarray.xcell_15_15.xpdr nmos 0.30 0.13 $sigma_pull_down -2.0] \
    [list xarray.xcell_15_15.xpul pmos 0.15 0.20 $sigma_pull_up 4.0] \
    [list xarray.xcell_15_15.xpur pmos 0.15 0.20 $sigma_pull_up -20.0]]

# ------------------------------------------------------------------------------
# Kit sigma
# ------------------------------------------------------------------------------

test mpv-sigma-1 {threshold constants come from the kit's mismatch library} -body {
    mpv::mismatch_constants [mpv::kit_mismatch_library]
} -result {nmos 0.0039 pmos 0.0022}

test mpv-sigma-2 {a mismatch library without the constants fails} -body {
    mpv::mismatch_constants [spill [file join $scratch mismatch.lib] ".param sg13g2_lv_nmos_delvto_mm = 0.0039\n"]
} -returnCodes error -match glob -result {no sg13g2_lv_pmos_delvto_mm*}

test mpv-sigma-3 {sigma is the constant over sqrt(W L) in um} -body {
    set cell [mpv::critical_cell "[slurp $cases/mpv_array_one.spice]\n[slurp $bitcell]" $kit_sigma]
    set result {}
    foreach device [dict get $cell devices] {
        lappend result [dict get $device name] [format %.3f [expr {1e3 * [dict get $device sigma]}]]
    }
    set result
} -result {xpgl 27.928 xpgr 27.928 xpdl 19.748 xpdr 19.748 xpul 12.702 xpur 12.702}

# ------------------------------------------------------------------------------
# Known linear metric
# ------------------------------------------------------------------------------

test mpv-linear-1 {finite-difference gradient of a linear function} -body {
    set result {}
    foreach slope {-150.0 42.0 0.5} {
        set sigma 0.0279
        set gradient [mpv::gradient [expr {120.0 + $slope * $sigma}] [expr {120.0 - $slope * $sigma}] $sigma]
        lappend result [within $gradient $slope 0.01]
    }
    set result
} -result {1 1 1}

test mpv-linear-2 {vector of a linear metric, s_M and the predicted margin} -body {
    set file [file join $scratch linear.txt]
    mpv::write_sensitivity $file [linear_rows 100.0 $linear_specs]
    lassign [run_tool [list --vector $file 4]] status output errors
    set shifts [vector_output $output]
    set result [list $status [within [dict get $shifts s_m_ps] 30.0 0.01]]

    # closed form du = -k (G s) s / s_M, and the metric moved along it
    set margin 100.0
    foreach spec $linear_specs {
        lassign $spec path kind width length sigma step
        set shift [dict get $shifts $path]
        lappend result [within $shift [expr {-4.0 * $step * $sigma / 30.0}] 0.01]
        set margin [expr {$margin + $step / $sigma * $shift}]
    }
    lappend result [within $margin [expr {100.0 - 4.0 * 30.0}] 0.01]

    # by hand: 4 * 20 ps * 27.928 mV / 30 ps = 74.47 mV on the left pass gate
    lappend result [within [dict get $shifts xarray.xcell_15_15.xpgl] 0.07447 0.01]
    lappend result [within [dict get $shifts shift_ps] -120.0 0.01]
} -result {0 1 1 1 1 1 1 1 1 1 1}

test mpv-linear-3 {the vector scales with k} -body {
    set rows [mpv::read_sensitivity [file join $scratch linear.txt]]
    set four [mpv::vector $rows 4]
    set more [mpv::vector $rows 4.5]
    within [dict get $more shifts xarray.xcell_15_15.xpur] \
        [expr {1.125 * [dict get $four shifts xarray.xcell_15_15.xpur]}] 1e-9
} -result 1

# ------------------------------------------------------------------------------
# Unequal gradients in both orders
# ------------------------------------------------------------------------------

foreach {order specs} [list \
    strong_first [list {xarray.xcell_15_15.xpgl nmos 0.15 0.13 0.0279 -9.0} {xarray.xcell_15_15.xpgr nmos 0.15 0.13 0.0279 -3.0}] \
    strong_last  [list {xarray.xcell_15_15.xpgr nmos 0.15 0.13 0.0279 -3.0} {xarray.xcell_15_15.xpgl nmos 0.15 0.13 0.0279 -9.0}]] {
    test mpv-order-$order "the larger gradient gets the larger shift ($order)" -body {
        set file [file join $scratch order_$order.txt]
        mpv::write_sensitivity $file [linear_rows 100.0 $specs]
        lassign [run_tool [list --vector $file 4]] status output errors
        set shifts [vector_output $output]
        set strong [dict get $shifts xarray.xcell_15_15.xpgl]
        set weak   [dict get $shifts xarray.xcell_15_15.xpgr]
        # s_M = sqrt(90) ps, so the shifts are 4 * 0.0279 V * (9, 3) / sqrt(90)
        list $status [expr {$strong > $weak}] [within $strong [expr {4 * 0.0279 * 9 / sqrt(90)}] 0.01] \
            [within $weak [expr {4 * 0.0279 * 3 / sqrt(90)}] 0.01]
    } -result {0 1 1 1}
}

# ------------------------------------------------------------------------------
# Garbled sensitivity file
# ------------------------------------------------------------------------------

set good_header "device kind w_um l_um sigma_v wm_plus_ps wm_minus_ps gradient_ps_per_v\n"
set good_row    "xarray.xcell_15_15.xpgl nmos 0.15 0.13 0.0279 90.0 110.0 -358.4229\n"
set garbled [list \
    missing       ""                                                                              {*missing or unreadable*} \
    empty         "\n\n"                                                                          {*empty*} \
    no_header     $good_row                                                                       {*header*} \
    no_rows       $good_header                                                                    {*no devices*} \
    short_row     "${good_header}xarray.xcell_15_15.xpgl nmos 0.15 0.13 0.0279 90.0 110.0\n"      {*7 fields*} \
    text_field    "${good_header}xarray.xcell_15_15.xpgl nmos 0.15 0.13 0.0279 ninety 110.0 -358.4229\n" {*not a number*} \
    nan_field     "${good_header}xarray.xcell_15_15.xpgl nmos 0.15 0.13 0.0279 nan 110.0 -358.4229\n" {*not a number*} \
    bad_kind      "${good_header}xarray.xcell_15_15.xpgl nfet 0.15 0.13 0.0279 90.0 110.0 -358.4229\n" {*kind*} \
    twice         "${good_header}${good_row}${good_row}"                                          {*twice*} \
    zero_sigma    "${good_header}xarray.xcell_15_15.xpgl nmos 0.15 0.13 0 90.0 110.0 -358.4229\n" {*positive*} \
    wrong_sign    "${good_header}xarray.xcell_15_15.xpgl nmos 0.15 0.13 0.0279 90.0 110.0 358.4229\n" {*does not follow*} \
    flat          "${good_header}xarray.xcell_15_15.xpgl nmos 0.15 0.13 0.0279 100.0 100.0 0\n"   {*no direction*}]

foreach {name text pattern} $garbled {
    test mpv-garbled-$name "a garbled sensitivity file fails ($name)" -body {
        set file [file join $scratch garbled_$name.txt]
        if {$text ne ""} {
            spill $file $text
        }
        lassign [run_tool [list --vector $file 4]] status output errors
        list [expr {$status != 0}] $output [string match $pattern $errors]
    } -result {1 {} 1}
}

test mpv-garbled-k {a k that is not a number fails} -body {
    spill [file join $scratch good.txt] "$good_header$good_row"
    lassign [run_tool [list --vector [file join $scratch good.txt] four]] status output errors
    list [expr {$status != 0}] [string match {*positive number*} $errors]
} -result {1 1}

test mpv-garbled-good {the reference row of the garbled cases is itself accepted} -body {
    lassign [run_tool [list --vector [file join $scratch good.txt] 4]] status output errors
    list $status [within [dict get [vector_output $output] xarray.xcell_15_15.xpgl] [expr {4 * 0.0279}] 0.01]
} -result {0 1}

# ------------------------------------------------------------------------------
# A write that does not flip
# ------------------------------------------------------------------------------

test mpv-noflip-1 {a non-flip at k = 4 is the negative margin of the log} -body {
    set result [mpv::read_result [slurp $cases/mpv_noflip.log] vector]
    list [dict get $result wm_ps] [dict get $result flipped] [dict get $result wl_pulse_ps]
} -result {-674.595 0 200}

test mpv-noflip-2 {a non-flip at nominal is an error} -body {
    mpv::read_result [slurp $cases/mpv_noflip.log] nominal
} -returnCodes error -match glob -result {*did not flip*nominal*}

test mpv-noflip-3 {a non-flip at one sigma is an error} -body {
    mpv::read_result [slurp $cases/mpv_noflip.log] "xarray.xcell_15_15.xpgl + one sigma"
} -returnCodes error -match glob -result {*did not flip*one sigma*}

test mpv-noflip-4 {a non-flip with a positive margin is garbled} -body {
    mpv::read_result [string map {{wm_ps = -674.595} {wm_ps = 674.595}} [slurp $cases/mpv_noflip.log]] vector
} -returnCodes error -match glob -result {*did not flip*674.595*}

test mpv-noflip-5 {a flip before the word line rose is an error} -body {
    set log [string map {{wm_ps = -674.595} {wm_ps = 3037.45} {flipped = 0} {flipped = 1} {wl_pulse_ps = 200} {wl_pulse_ps = 1022.48}} \
        [slurp $cases/mpv_noflip.log]]
    mpv::read_result $log vector
} -returnCodes error -match glob -result {the cell flipped before the word line rose*3037.45*1022.48*}

foreach {name change pattern} {
    no_margin   {{wm_ps = -674.595} {}}                 {no 'wm_ps = ' line*}
    empty_value {{wm_ps = -674.595} {wm_ps = }}         {*'wm_ps = ' *not a number*}
    no_flag     {{flipped = 0} {}}                      {no 'flipped = ' line*}
    odd_flag    {{flipped = 0} {flipped = 2}}           {*neither 0 nor 1*}
    no_pulse    {{wl_pulse_ps = 200} {}}                {no 'wl_pulse_ps = ' line*}
    twice       {{flipped = 0} "flipped = 0\nflipped = 0"} {more than one 'flipped = '*}
} {
    test mpv-log-$name "a log without the expected lines fails ($name)" -body {
        mpv::read_result [string map $change [slurp $cases/mpv_noflip.log]] vector
    } -returnCodes error -match glob -result $pattern
}

test mpv-log-alter {a shift that ngspice did not report back fails} -body {
    set alters [list {alter @n.xarray.xcell_15_15.xpgr.nsg13_lv_nmos[delvto]=1.000000e-02}]
    mpv::check_log [slurp $cases/mpv_noflip.log] $alters case
} -returnCodes error -match glob -result {*xpgr*is 0.000000e+00*}

test mpv-log-device {an unknown device reported by ngspice fails} -body {
    mpv::check_log "Error: no such device or model name n.xarray.xcell_15_15.xpgx.nsg13_lv_nmos\n" {} case
} -returnCodes error -match glob -result {ngspice error in case*no such device*}

# ------------------------------------------------------------------------------
# Schematic and extracted netlists
# ------------------------------------------------------------------------------

proc roles {cell} {
    set result [list [dict get $cell mode]]
    foreach device [dict get $cell devices] {
        lappend result [dict get $device path] [dict get $device role]
    }
    return $result
}

test mpv-netlist-schematic {the schematic cell is found through the array instance} -body {
    roles [mpv::critical_cell "[slurp $cases/mpv_array_one.spice]\n[slurp $bitcell]" $kit_sigma]
} -result {schematic xarray.xcell_15_15.xpgl pass_gate xarray.xcell_15_15.xpgr pass_gate xarray.xcell_15_15.xpdl pull_down xarray.xcell_15_15.xpdr pull_down xarray.xcell_15_15.xpul pull_up xarray.xcell_15_15.xpur pull_up}

test mpv-netlist-extracted {the extracted cell's six devices are found by their nets} -body {
    roles [mpv::critical_cell [slurp $cases/mpv_array_extracted.spice] $kit_sigma]
} -result {extracted xarray.x1 pull_up xarray.x2 pass_gate xarray.x4 pull_down xarray.x6 pass_gate xarray.x7 pull_up xarray.x9 pull_down}

test mpv-netlist-sizes {sizes of the extracted devices} -body {
    set result {}
    foreach device [dict get [mpv::critical_cell [slurp $cases/mpv_array_extracted.spice] $kit_sigma] devices] {
        lappend result [format "%s %.2f %.2f" [dict get $device name] [dict get $device w] [dict get $device l]]
    }
    set result
} -result {{x1 0.15 0.20} {x2 0.15 0.13} {x4 0.30 0.13} {x6 0.15 0.13} {x7 0.15 0.20} {x9 0.30 0.13}}

test mpv-netlist-missing-device {an extracted netlist with one device missing fails} -body {
    set text [regsub -line {^X4 .*$} [slurp $cases/mpv_array_extracted.spice] {}]
    mpv::critical_cell $text $kit_sigma
} -returnCodes error -match glob -result {*six transistors*}

test mpv-netlist-missing-net {an extracted netlist without the qb net fails} -body {
    set text [string map {xcell_15_15_qb xcell_15_15_qn} [slurp $cases/mpv_array_extracted.spice]]
    mpv::critical_cell $text $kit_sigma
} -returnCodes error -match glob -result {net xcell_15_15_qb * not in the netlist}

test mpv-netlist-no-array {a netlist without gwarm_array fails} -body {
    mpv::critical_cell [slurp $bitcell] $kit_sigma
} -returnCodes error -result {the netlist has no .subckt gwarm_array}

test mpv-deck-rename {probes are renamed into the extracted array only} -body {
    set text [slurp $cases/mpv_write_deck.sp]
    set flat [dict get [mpv::prepare_deck $text {gwarm_array gwarm_bitcell} 1 [list $cases]] body]
    set kept [dict get [mpv::prepare_deck $text {gwarm_array gwarm_bitcell} 0 [list $cases]] body]
    list [regexp {xarray\.xcell_15_15\.q} $flat] [regexp {v\(xarray\.xcell_15_15_qb\)} $flat] \
        [regexp {\.ic v\(xarray\.xcell_15_15_q\)} $flat] [regexp {v\(xarray\.xcell_15_15\.qb\)} $kept] \
        [regexp -nocase -line {^\s*\.(include|lib|subckt)} $flat]
} -result {0 1 1 1 0}

test mpv-deck-compose {header, netlist, then the deck with the alters after .control} -body {
    spill [file join $scratch deck cells.spice] ".subckt cell a\n.ends cell\n"
    spill [file join $scratch deck start.spice] ".ic v(a)=1\n"
    set deck [mpv::prepare_deck "title line\n.lib models.lib mos_sf\n.include cells.spice\n.include start.spice\nv1 a 0 1\n.control\ntran 1p 1n\n.endc\n.end\n" {cell} 0 [list $scratch/deck]]
    mpv::compose ".lib kit.lib mos_sf\n.temp -40\n.end\n" ".subckt cell a\n.ends cell\n" $deck {{alter @n.x1[delvto]=1}}
} -result "title line\n.lib kit.lib mos_sf\n.temp -40\n.subckt cell a\n.ends cell\n* .include start.spice\n.ic v(a)=1\nv1 a 0 1\n.control\nalter @n.x1\[delvto\]=1\ntran 1p 1n\n.endc\n.end\n"

test mpv-deck-sequencer {an include of cells that the netlist lacks is kept, with an absolute path} -body {
    spill [file join $scratch seq ctrl.spice] ".subckt ctrl a\n.ends ctrl\n"
    spill [file join $scratch seq cells.spice] ".subckt cell a\n.ends cell\n"
    set deck [mpv::prepare_deck "title\n.include cells.spice\n.include ctrl.spice\n.control\n.endc\n" {cell} 0 [list $scratch/seq]]
    dict get $deck body
} -result ".include [file normalize [file join $scratch seq ctrl.spice]]\n.control\n.endc"

test mpv-deck-include {a missing include of the deck fails} -body {
    mpv::prepare_deck "title\n.include none.spice\n.control\n.endc\n" {} 0 [list $scratch]
} -returnCodes error -match glob -result {included file none.spice is missing*}

test mpv-deck-paths {relative includes of the header become absolute} -body {
    mpv::absolute_includes ".lib models/corner.lib mos_sf\n.include /abs/cells.spice\n.INCLUDE \"cells/a.spice\"\n.temp 27" /project
} -result ".lib /project/models/corner.lib mos_sf\n.include /abs/cells.spice\n.INCLUDE \"/project/cells/a.spice\"\n.temp 27"

test mpv-deck-control {a deck without its control section fails} -body {
    mpv::prepare_deck "title\nv1 a 0 1\n.end\n" {} 0
} -returnCodes error -match glob -result {*0 .control lines*}

# ------------------------------------------------------------------------------
# Data pattern
# ------------------------------------------------------------------------------

set pattern_deck "title\n.param tclk = 1.5n\n.param data_cell = 0\n.param data_rest = 1\nv1 a 0 {data_cell*vdd}\n.control\n.endc\n"

test mpv-pattern-read {the two pattern lines are read} -body {
    mpv::pattern_lines "title\n.PARAM Data_Rest=0\n.param  data_cell =  1 \n"
} -result {data_rest 0 data_cell 1}

foreach {name change pattern} {
    missing_cell  {{.param data_cell = 0} {}}                            {the write deck has no '.param data_cell = ' line}
    missing_rest  {{.param data_rest = 1} {* data_rest 1}}               {the write deck has no '.param data_rest = ' line}
    repeated      {{.param data_rest = 1} ".param data_rest = 1\n.param data_rest = 0"} {*line 5: data_rest is set twice}
    half          {{.param data_cell = 0} {.param data_cell = 0.5}}      {*line 3: '.param data_cell = 0.5' is not*}
    word          {{.param data_cell = 0} {.param data_cell = low}}      {*line 3: '.param data_cell = low' is not*}
    no_value      {{.param data_cell = 0} {.param data_cell =}}          {*line 3: '.param data_cell =' is not*}
    expression    {{.param data_cell = 0} {.param data_cell = {1-0}}}    {*line 3:*is not*}
    shared_line   {{.param tclk = 1.5n} {.param tclk = 1.5n data_rest = 0}} {*line 2:*is not*}
} {
    test mpv-pattern-bad-$name "a deck whose pattern lines are wrong fails ($name)" -body {
        mpv::pattern_lines [string map $change $pattern_deck]
    } -returnCodes error -match glob -result $pattern
}

test mpv-pattern-rewrite {the rewritten deck holds the chosen values and nothing else changes} -body {
    set text [mpv::set_pattern $pattern_deck {data_cell 1 data_rest 0}]
    list [mpv::pattern_lines $text] [string map {{data_cell = 1} {data_cell = 0} {data_rest = 0} {data_rest = 1}} $text]
} -result [list {data_cell 1 data_rest 0} $pattern_deck]

test mpv-pattern-rewrite-bad {a deck with garbled pattern lines is not rewritten} -body {
    mpv::set_pattern [string map {{data_rest = 1} {data_rest = 2}} $pattern_deck] {data_cell 1 data_rest 0}
} -returnCodes error -match glob -result {*'.param data_rest = 2' is not*}

test mpv-pattern-candidates {four candidates, both polarities against equal and opposite columns} -body {
    mpv::candidate_patterns
} -result {{data_cell 0 data_rest 0} {data_cell 0 data_rest 1} {data_cell 1 data_rest 0} {data_cell 1 data_rest 1}}

foreach {order margins expected} {
    first_least  {{a 122.2} {b 135.4} {c 130.9} {d 139.3}} {a 122.2}
    last_least   {{d 139.3} {c 130.9} {b 135.4} {a 122.2}} {a 122.2}
    middle_least {{b 135.4} {a -12.5} {c 130.9}}           {a -12.5}
    tie          {{c 130.9} {b 130.9}}                     {c 130.9}
} {
    test mpv-pattern-worst-$order "the pattern with the least margin is taken ($order)" -body {
        mpv::worst_pattern $margins
    } -result $expected
}

foreach {name margins pattern} {
    empty     {}                  {no pattern was simulated}
    not_value {{a 122.2} {b nan}} {*margin 'nan' of pattern b*}
    short     {{a 122.2} {b}}     {'b' is not a pattern and its margin}
} {
    test mpv-pattern-worst-bad-$name "garbled margins fail ($name)" -body {
        mpv::worst_pattern $margins
    } -returnCodes error -match glob -result $pattern
}

test mpv-pattern-log {a run that reports its pattern passes} -body {
    mpv::check_pattern "pattern_data_cell = 0\npattern_data_rest = 1\n" {data_cell 0 data_rest 1} case
} -result {}

foreach {name log pattern} {
    other_value "pattern_data_cell = 1\npattern_data_rest = 1\n" {case ran with pattern_data_cell = 1, 0 was set}
    missing     "pattern_data_cell = 0\n"                         {no single 'pattern_data_rest = ' line in case}
    twice       "pattern_data_cell = 0\npattern_data_cell = 0\npattern_data_rest = 1\n" {no single 'pattern_data_cell = ' line in case}
} {
    test mpv-pattern-log-$name "a run that did not report the set pattern fails ($name)" -body {
        mpv::check_pattern $log {data_cell 0 data_rest 1} case
    } -returnCodes error -result $pattern
}

# ------------------------------------------------------------------------------
# Missing inputs of the command
# ------------------------------------------------------------------------------

test mpv-input-header {a missing header variable fails} -body {
    set inputs [signoff_inputs [file join $scratch input] $cases/mpv_array_one.spice]
    lassign [run_tool [list $cases/mpv_write_deck.sp] [dict replace $inputs SIGNOFF_HEADER ""]] status output errors
    list [expr {$status != 0}] $output [string match {*SIGNOFF_HEADER is not set*} $errors]
} -result {1 {} 1}

test mpv-input-netlist {a missing netlist file fails} -body {
    set inputs [signoff_inputs [file join $scratch input] $cases/mpv_array_one.spice]
    lassign [run_tool [list $cases/mpv_write_deck.sp] [dict replace $inputs SIGNOFF_NETLIST $scratch/none.spice]] status output errors
    list [expr {$status != 0}] $output [string match {*netlist file*missing*} $errors]
} -result {1 {} 1}

test mpv-input-deck {a missing deck fails} -body {
    set inputs [signoff_inputs [file join $scratch input] $cases/mpv_array_one.spice]
    lassign [run_tool [list $scratch/none.sp] $inputs] status output errors
    list [expr {$status != 0}] $output [string match {*write deck file*missing*} $errors]
} -result {1 {} 1}

test mpv-input-kit {an unset PDK_ROOT fails} -body {
    set inputs [signoff_inputs [file join $scratch input] $cases/mpv_array_one.spice]
    lassign [run_tool [list $cases/mpv_write_deck.sp] [dict replace $inputs PDK_ROOT ""]] status output errors
    list [expr {$status != 0}] $output [string match {*PDK_ROOT is not set*} $errors]
} -result {1 {} 1}

test mpv-input-ngspice {ngspice missing from PATH fails} -body {
    set inputs [signoff_inputs [file join $scratch input] $cases/mpv_array_one.spice]
    set bin [file join $scratch bin]
    file mkdir $bin
    file link -symbolic [file join $bin tclsh] [info nameofexecutable]
    lassign [run_tool [list $cases/mpv_write_deck.sp] [dict replace $inputs PATH $bin]] status output errors
    list [expr {$status != 0}] $output [string match {*ngspice is not on PATH*} $errors]
} -result {1 {} 1}

test mpv-input-pattern {a deck without its pattern lines fails before any run} -body {
    set folder [file join $scratch nopattern]
    set inputs [signoff_inputs $folder $cases/mpv_array_one.spice]
    set deck [spill $folder/nopattern.sp [regsub -all -line {^\.param data_(cell|rest) = .*$} \
        [string map [list {.include mpv_} ".include $cases/mpv_"] [slurp $cases/mpv_write_deck.sp]] {}]]
    lassign [run_tool [list $deck] $inputs] status output errors
    list [expr {$status != 0}] $output [string match {*no '.param data_cell = ' line*} $errors] \
        [file exists [file join [dict get $inputs SIGNOFF_DIR] nominal_cell0_rest0]]
} -result {1 {} 1 0}

test mpv-input-usage {a call without a deck fails} -body {
    lassign [run_tool {}] status output errors
    list [expr {$status != 0}] [string match {*usage*} $errors]
} -result {1 1}

# ------------------------------------------------------------------------------
# Real ngspice runs
# ------------------------------------------------------------------------------

proc one_run {folder shifts} {
    global cases bitcell env
    set inputs [signoff_inputs $folder $cases/mpv_array_one.spice]
    set netlist [slurp [dict get $inputs SIGNOFF_NETLIST]]
    set cell [mpv::critical_cell $netlist [mpv::mismatch_constants [mpv::kit_mismatch_library]]]
    set text [mpv::set_pattern [slurp $cases/mpv_write_deck.sp] {data_cell 0 data_rest 0}]
    set deck [mpv::prepare_deck $text {gwarm_array gwarm_bitcell} 0 [list $cases]]
    set alters [mpv::alter_lines [dict get $cell devices] $shifts]
    set text [mpv::compose [slurp [dict get $inputs SIGNOFF_HEADER]] $netlist $deck $alters]
    set log [dict get [mpv::simulate [list [list $folder/run $text]]] $folder/run]
    mpv::check_log $log $alters $folder
    return [mpv::read_result $log vector]
}

test mpv-ngspice-alter {a large pass-gate threshold shift stops the flip} -body {
    set nominal [one_run [file join $scratch alter_zero] {}]
    set shifted [one_run [file join $scratch alter_large] {xarray.xcell_15_15.xpgl 0.5}]
    list [dict get $nominal flipped] [expr {[dict get $nominal wm_ps] > 0}] \
        [dict get $shifted flipped] [expr {[dict get $shifted wm_ps] < 0}]
} -result {1 1 0 1}

proc check_figures {output} {
    set values [figures $output]
    set names [dict keys $values]
    set result [list $names]
    dict with values {
        lappend result $pattern_data_cell $pattern_data_rest
        lappend result [expr {$wm_mpv4_ps < $wm_nominal_ps}] [expr {$wm_mpv45_ps < $wm_mpv4_ps}]
        lappend result [within $wl_pulse_min_ps [expr {$wl_pulse_ps - ($wm_mpv4_ps - 50.0)}] 1e-4]
    }
    return $result
}

test mpv-run-schematic {the whole tool on the one-cell deck through ngspice} -body {
    set inputs [signoff_inputs [file join $scratch schematic] $cases/mpv_array_one.spice]
    lassign [run_tool [list $cases/mpv_write_deck.sp] $inputs] status output errors
    set rows [mpv::read_sensitivity [file join [dict get $inputs SIGNOFF_DIR] sensitivity.txt]]
    set gradients [dict create]
    foreach row $rows {
        dict set gradients [dict get $row path] [dict get $row gradient]
    }
    # the left pass gate sits on the falling node, so a weaker one lowers the margin
    set k4_deck [slurp [file join [dict get $inputs SIGNOFF_DIR] k4 deck.sp]]
    list $status {*}[check_figures $output] [llength $rows] \
        [expr {[dict get $gradients xarray.xcell_15_15.xpgl] < 0}] \
        [file exists [file join [dict get $inputs SIGNOFF_DIR] k45 .spiceinit]] \
        [mpv::pattern_lines $k4_deck] \
        [string match {*pattern data_cell 0, data_rest 1 (nominal_cell0_rest1) has the least*} \
            [slurp [file join [dict get $inputs SIGNOFF_DIR] mpv.log]]]
} -result {0 {pattern_data_cell pattern_data_rest wm_nominal_ps wm_mpv4_ps wl_pulse_ps wl_pulse_min_ps wm_mpv45_ps} 0.000 1.000 1 1 1 6 1 1 {data_cell 0 data_rest 1} 1}

test mpv-run-extracted {the whole tool on an extracted-style array through ngspice} -body {
    set inputs [signoff_inputs [file join $scratch extracted] $cases/mpv_array_extracted.spice]
    lassign [run_tool [list $cases/mpv_write_deck.sp] $inputs] status output errors
    set rows [mpv::read_sensitivity [file join [dict get $inputs SIGNOFF_DIR] sensitivity.txt]]
    set names {}
    foreach row $rows {
        lappend names [dict get $row path]
    }
    list $status {*}[check_figures $output] $names
} -result {0 {pattern_data_cell pattern_data_rest wm_nominal_ps wm_mpv4_ps wl_pulse_ps wl_pulse_min_ps wm_mpv45_ps} 0.000 1.000 1 1 1 {xarray.x1 xarray.x2 xarray.x4 xarray.x6 xarray.x7 xarray.x9}}

test mpv-run-nominal-noflip {a write too short to flip at nominal stops the tool} -body {
    set folder [file join $scratch short]
    set inputs [signoff_inputs $folder $cases/mpv_array_one.spice]
    set short [string map [list {300p {vdd} 350p 0} {160p {vdd} 210p 0} {.include mpv_} ".include $cases/mpv_"] \
        [slurp $cases/mpv_write_deck.sp]]
    set deck [spill $folder/short.sp $short]
    lassign [run_tool [list $deck] $inputs] status output errors
    list [expr {$status != 0}] [string match {*did not flip*nominal*} $errors] [string match {*wm_mpv4_ps*} $output]
} -result {1 1 0}

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
