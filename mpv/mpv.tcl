# ------------------------------------------------------------------------------
# mpv.tcl  most-probable-vector write margin procedures
# ------------------------------------------------------------------------------
#
# The vector follows "Evaluating the Accuracy of SRAM Margin Simulation Through
# Large Scale Monte-Carlo Simulations with Accurate Compact Models", section
# III.A, Equation 1, with the sign chosen so that the vector lowers the margin.

package require Tcl 8.6
package provide gwarm_mpv 1.0

namespace eval mpv {
    variable sensitivity_columns {device kind w_um l_um sigma_v wm_plus_ps wm_minus_ps gradient_ps_per_v}
    variable osdi_models         {mosvar psp103 psp103_nqs r3_cmc}
    variable log_path            ""
    variable pattern_names       {data_cell data_rest}

    # ngspice reports these and still exits 0
    variable fatal_patterns {
        {no such device or model name}
        {[Tt]imestep too small}
        {simulation\(s\) aborted}
        {[Uu]nknown subckt}
        {[Ee]rror on line}
        {[Cc]ould not find}
        {[Ff]atal}
    }
}

# ------------------------------------------------------------------------------
# Messages and small utilities
# ------------------------------------------------------------------------------

proc mpv::note {message} {
    variable log_path
    puts stderr "mpv: $message"
    if {$log_path ne ""} {
        set channel [open $log_path a]
        puts $channel $message
        close $channel
    }
}

proc mpv::fail {message} {
    return -code error -errorcode {MPV} $message
}

proc mpv::is_finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs($value) < 1e300}} inside]} {
        return 0
    }
    return $inside
}

proc mpv::read_text {path what} {
    if {$path eq ""} {
        fail "no $what file given"
    }
    if {![file isfile $path] || ![file readable $path]} {
        fail "$what file $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        fail "$what file $path is empty"
    }
    return $text
}

proc mpv::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# SPICE value with an optional scale suffix (0.15u, 150n, 1.5e-07)
proc mpv::spice_number {text} {
    set text [string tolower [string trim $text "{}'\" "]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        fail "cannot read the number '$text'"
    }
    set scale 1.0
    foreach {prefix factor} {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} {
        if {[string match $prefix* $suffix]} {
            set scale $factor
            break
        }
    }
    return [expr {$mantissa * $scale}]
}

# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

# Joins continuation lines and drops comments.
proc mpv::logical_lines {text} {
    set lines {}
    foreach raw [split $text \n] {
        set line [string trim $raw]
        regsub {\s+[;$].*$} $line {} line
        regsub -all {\s*=\s*} $line = line
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] > 0} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            }
            continue
        }
        lappend lines $line
    }
    return $lines
}

# Returns a dict: lower-case subcircuit name -> {ports body-lines}.
proc mpv::subcircuits {text} {
    set result [dict create]
    set name ""
    foreach line [logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set name [string tolower [lindex $words 1]]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend ports [string tolower $word]
            }
            set body {}
        } elseif {$keyword eq ".ends"} {
            if {$name ne ""} {
                dict set result $name [list $ports $body]
            }
            set name ""
        } elseif {$name ne ""} {
            lappend body $line
        }
    }
    return $result
}

# Reads the two threshold mismatch constants (V um) from the kit.
proc mpv::mismatch_constants {library} {
    set text [read_text $library "kit mismatch library"]
    set result [dict create]
    foreach kind {nmos pmos} {
        set pattern "sg13g2_lv_${kind}_delvto_mm\\s*=\\s*(\\S+)"
        if {![regexp -line $pattern $text -> value] || ![is_finite $value] || $value <= 0} {
            fail "no sg13g2_lv_${kind}_delvto_mm in $library"
        }
        dict set result $kind $value
    }
    return $result
}

proc mpv::kit_mismatch_library {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moslv_mismatch.lib]
}

# ------------------------------------------------------------------------------
# Critical cell
# ------------------------------------------------------------------------------

# Finds the six transistors that touch the storage nets q and qb, and sorts
# them into pass gates, pull-downs and pull-ups by their connections.
proc mpv::devices_on_nets {lines q_net qb_net prefix constants} {
    set storage [list $q_net $qb_net]
    set seen [dict create $q_net 0 $qb_net 0]
    set devices {}

    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        if {![string match -nocase x* $name]} {
            continue
        }
        set nodes {}
        set parameters [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            } elseif {[dict size $parameters] == 0} {
                lappend nodes [string tolower $word]
            }
        }
        set model [string tolower [lindex $nodes end]]
        set nodes [lrange $nodes 0 end-1]
        if {![regexp {^sg13_lv_(nmos|pmos)$} $model -> kind] || [llength $nodes] != 4} {
            continue
        }
        lassign $nodes drain gate source bulk
        set touched 0
        foreach net $storage {
            if {$net in [list $drain $gate $source]} {
                set touched 1
            }
            if {$net in [list $drain $source]} {
                dict incr seen $net
            }
        }
        if {!$touched} {
            continue
        }

        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                fail "device $name has no $key="
            }
        }
        set width  [expr {[spice_number [dict get $parameters w]] * 1e6}]
        set length [expr {[spice_number [dict get $parameters l]] * 1e6}]
        set multiplier 1.0
        if {[dict exists $parameters m]} {
            set multiplier [spice_number [dict get $parameters m]]
        }
        if {$width < 0.01 || $width > 100 || $length < 0.01 || $length > 100 || $multiplier < 1} {
            fail "device $name has an implausible size (w $width um, l $length um, m $multiplier)"
        }

        if {$kind eq "pmos"} {
            set role pull_up
        } elseif {$gate in $storage} {
            set role pull_down
        } else {
            set role pass_gate
        }
        set sigma [expr {[dict get $constants $kind] / sqrt($multiplier * $width * $length)}]
        lappend devices [dict create \
            name   [string tolower $name] \
            path   $prefix[string tolower $name] \
            kind   $kind \
            role   $role \
            w      $width \
            l      $length \
            sigma  $sigma]
    }

    foreach net $storage {
        set channels [dict get $seen $net]
        if {$channels == 0} {
            fail "net $net of the critical cell is not in the netlist"
        }
        if {$channels != 3} {
            fail "the critical cell's six transistors are not all there, net $net has $channels channels and 3 are expected"
        }
    }
    set roles {}
    foreach device $devices {
        lappend roles [dict get $device role]
    }
    set roles [lsort $roles]
    if {$roles ne {pass_gate pass_gate pull_down pull_down pull_up pull_up}} {
        set names {}
        foreach device $devices {
            lappend names "[dict get $device name] ([dict get $device role])"
        }
        fail "the critical cell's six transistors are not all on $q_net and $qb_net, found: [join $names {, }]"
    }
    return $devices
}

# Locates the critical cell in the schematic array or in a flat extracted one.
proc mpv::critical_cell {netlist constants {row 15} {column 15}} {
    set cells [subcircuits $netlist]
    if {![dict exists $cells gwarm_array]} {
        fail "the netlist has no .subckt gwarm_array"
    }
    lassign [dict get $cells gwarm_array] ports body
    set instance xcell_${row}_${column}

    foreach line $body {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] ne $instance} {
            continue
        }
        set master ""
        foreach word [lrange $words 1 end] {
            if {[string first = $word] < 0} {
                set master $word
            }
        }
        if {$master ne "gwarm_bitcell"} {
            fail "instance $instance of gwarm_array is a $master, not a gwarm_bitcell"
        }
        if {![dict exists $cells gwarm_bitcell]} {
            fail "the netlist has no .subckt gwarm_bitcell"
        }
        set cell_body [lindex [dict get $cells gwarm_bitcell] 1]
        set devices [devices_on_nets $cell_body q qb xarray.$instance. $constants]
        return [dict create mode schematic devices $devices]
    }

    set devices [devices_on_nets $body ${instance}_q ${instance}_qb xarray. $constants]
    return [dict create mode extracted devices $devices]
}

# ------------------------------------------------------------------------------
# Deck composition
# ------------------------------------------------------------------------------

# Drops the deck's model includes and the includes of cells that the netlist
# supplies. An include of other subcircuits (the synthesised sequencer) is
# kept with its path made absolute, and one with no subcircuit (initial
# conditions, wiring) is inlined so that its probes can be renamed too.
# Checks for one control section.
proc mpv::prepare_deck {text netlist_cells extracted {folders .}} {
    set lines [split [string trimright $text] \n]
    set title [lindex $lines 0]
    set body {}
    set controls 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.lib(\s|$)} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*\.inc(?:lude)?\s+["']?([^\s"']+)} $line -> path]} {
            foreach folder $folders {
                if {[file isfile [file join $folder $path]]} {
                    set path [file join $folder $path]
                    break
                }
            }
            set included [read_text $path "included"]
            set cells [dict keys [subcircuits $included]]
            set missing {}
            foreach cell $cells {
                if {$cell ni $netlist_cells} {
                    lappend missing $cell
                }
            }
            if {[llength $cells] == 0} {
                lappend body "* $line" [string trimright $included]
            } elseif {[llength $missing] > 0} {
                lappend body ".include [file normalize $path]"
            }
            continue
        }
        if {[regexp -nocase {^\s*\.control\s*$} $line]} {
            incr controls
        }
        lappend body $line
    }
    if {$controls != 1} {
        fail "the deck has $controls .control lines, one is needed"
    }
    set body [join $body \n]
    if {$extracted} {
        set body [rename_probes $body]
    }
    return [dict create title $title body $body]
}

# ------------------------------------------------------------------------------
# Data pattern
# ------------------------------------------------------------------------------

# Finds the deck's two pattern lines (.param data_cell = 0|1 and
# .param data_rest = 0|1) and returns their values as a dict. Any other .param
# line that assigns either parameter counts as garbled.
proc mpv::pattern_lines {text} {
    variable pattern_names
    set found [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp -nocase {^\s*\.param\s} $line]} {
            continue
        }
        foreach name $pattern_names {
            if {![regexp -nocase "\\m$name\\s*=(?!=)" $line]} {
                continue
            }
            if {![regexp -nocase "^\\s*\\.param\\s+$name\\s*=\\s*(\\S+)\\s*\$" $line -> value]
                    || $value ni {0 1}} {
                fail "write deck, line $number: '[string trim $line]' is not '.param $name = 0' or '= 1'"
            }
            if {[dict exists $found $name]} {
                fail "write deck, line $number: $name is set twice"
            }
            dict set found $name $value
        }
    }
    foreach name $pattern_names {
        if {![dict exists $found $name]} {
            fail "the write deck has no '.param $name = ' line"
        }
    }
    return $found
}

# Rewrites the two pattern lines to the values of pattern (a dict).
proc mpv::set_pattern {text pattern} {
    variable pattern_names
    pattern_lines $text
    set lines {}
    foreach line [split $text \n] {
        foreach name $pattern_names {
            if {[regexp -nocase "^(\\s*\\.param\\s+$name\\s*=\\s*)\\S+(\\s*)\$" $line -> head tail]} {
                set value [dict get $pattern $name]
                if {$value ni {0 1}} {
                    fail "$name must be 0 or 1, not '$value'"
                }
                set line $head$value$tail
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Every candidate pattern: the critical cell written with 0 or 1, the other
# columns with the same data or the opposite.
proc mpv::candidate_patterns {} {
    set patterns {}
    foreach cell {0 1} {
        foreach rest {0 1} {
            lappend patterns [dict create data_cell $cell data_rest $rest]
        }
    }
    return $patterns
}

# margins: list of {pattern margin}. Returns the pair with the least margin,
# the first of equal ones.
proc mpv::worst_pattern {margins} {
    if {[llength $margins] == 0} {
        fail "no pattern was simulated"
    }
    set worst {}
    foreach entry $margins {
        if {[llength $entry] != 2} {
            fail "'$entry' is not a pattern and its margin"
        }
        lassign $entry pattern margin
        if {![is_finite $margin]} {
            fail "the margin '$margin' of pattern $pattern is not a number"
        }
        if {$worst eq "" || $margin < [lindex $worst 1]} {
            set worst $entry
        }
    }
    return $worst
}

# Checks that a run's log reports the pattern that its deck was given. A
# .param of the same name ahead of the deck's, as signoff writes for
# --at data_cell=1, would win over the rewritten line.
proc mpv::check_pattern {log pattern source} {
    variable pattern_names
    foreach name $pattern_names {
        set values [regexp -all -line -inline "^\\s*pattern_$name\\s*=\\s*(\\S*)\\s*\$" $log]
        if {[llength $values] != 2} {
            fail "no single 'pattern_$name = ' line in $source"
        }
        set reported [lindex $values 1]
        if {![is_finite $reported] || $reported != [dict get $pattern $name]} {
            fail "$source ran with pattern_$name = $reported, [dict get $pattern $name] was set"
        }
    }
}

# xarray.xcell_15_15.q becomes xarray.xcell_15_15_q
proc mpv::rename_probes {text} {
    regsub -all -nocase {(\mxarray\.xcell_[0-9]+_[0-9]+)\.([a-z0-9_]+)} $text {\1_\2} text
    return $text
}

# A bare .end in the header or netlist would cut the deck short.
proc mpv::strip_end {text} {
    set kept {}
    foreach line [split [string trimright $text] \n] {
        if {![regexp -nocase {^\s*\.end\s*$} $line]} {
            lappend kept $line
        }
    }
    return [join $kept \n]
}

# The runs start in their own folders, so relative includes of the header
# and netlist are made absolute against the folder the tool started in.
proc mpv::absolute_includes {text base} {
    set kept {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^(\s*\.(?:include|inc|lib)\s+)(["']?)([^\s"']+)(.*)$} $line -> keyword quote path rest]
                && [file pathtype $path] eq "relative"} {
            set line "$keyword$quote[file join $base $path]$rest"
        }
        lappend kept $line
    }
    return [join $kept \n]
}

# One alter per device, each read back with print so that the log shows
# that the shift reached the device.
proc mpv::alter_lines {devices shifts} {
    set lines {}
    foreach device $devices {
        set name [dict get $device path]
        set value 0.0
        if {[dict exists $shifts $name]} {
            set value [dict get $shifts $name]
        }
        set parameter "@n.$name.nsg13_lv_[dict get $device kind]\[delvto\]"
        lappend lines [format "alter %s=%.6e" $parameter $value]
        lappend lines "print $parameter"
    }
    return $lines
}

# The deck's title goes first because ngspice takes the first line as the
# title, and the header may start with a .lib line.
proc mpv::compose {header netlist deck alters} {
    set text "[dict get $deck title]\n"
    append text [strip_end $header] \n
    append text [strip_end $netlist] \n
    foreach line [split [dict get $deck body] \n] {
        append text $line \n
        if {[regexp -nocase {^\s*\.control\s*$} $line]} {
            foreach alter $alters {
                append text $alter \n
            }
        }
    }
    return $text
}

proc mpv::spiceinit {} {
    variable osdi_models
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set text "set num_threads=1\nset ng_nomodcheck\n"
    foreach model $osdi_models {
        set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi $model.osdi]
        if {![file isfile $path]} {
            fail "OSDI model $path is missing"
        }
        append text "osdi $path\n"
    }
    return $text
}

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

# Runs each {folder deck-text} job in its own folder, at most slots at once,
# and returns a dict: folder -> log text.
proc mpv::simulate {jobs {slots 2}} {
    variable pending
    variable running
    variable logs
    variable failures

    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on PATH"
    }
    set init [spiceinit]
    set pending $jobs
    set running 0
    set logs [dict create]
    set failures {}

    while {[llength $pending] > 0 || $running > 0} {
        while {$running < $slots && [llength $pending] > 0} {
            lassign [lindex $pending 0] folder deck
            set pending [lrange $pending 1 end]
            file mkdir $folder
            write_text [file join $folder .spiceinit] $init
            write_text [file join $folder deck.sp] $deck
            set here [pwd]
            cd $folder
            try {
                set channel [open |[list ngspice -b deck.sp 2>@1] r]
            } finally {
                cd $here
            }
            fconfigure $channel -blocking 0
            dict set logs $folder ""
            set log_file [open [file join $folder run.log] w]
            fileevent $channel readable [list mpv::collect $channel $log_file $folder]
            incr running
        }
        vwait ::mpv::running
    }

    if {[llength $failures] > 0} {
        fail [join $failures \n]
    }
    return $logs
}

proc mpv::collect {channel log_file folder} {
    variable running
    variable logs
    variable failures
    set chunk [read $channel]
    dict append logs $folder $chunk
    puts -nonewline $log_file $chunk
    flush $log_file
    if {![eof $channel]} {
        return
    }
    close $log_file
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        set cause [fatal_line [dict get $logs $folder]]
        if {$cause eq ""} {
            set cause $message
        }
        lappend failures "ngspice failed in $folder: $cause"
    }
    incr running -1
}

proc mpv::fatal_line {log} {
    variable fatal_patterns
    foreach pattern $fatal_patterns {
        if {[regexp -line "^.*$pattern.*\$" $log line]} {
            return [string trim $line]
        }
    }
    return ""
}

# Checks the log for errors that ngspice reports without failing, and for
# the read-back of every alter.
proc mpv::check_log {log alters folder} {
    set line [fatal_line $log]
    if {$line ne ""} {
        fail "ngspice error in $folder: $line"
    }
    set reported [dict create]
    foreach {-> name value} [regexp -all -line -inline {^\s*(@\S+)\s*=\s*(\S+)\s*$} $log] {
        dict set reported [string tolower $name] $value
    }
    foreach line $alters {
        if {![regexp {^alter (\S+)=(\S+)$} $line -> parameter value]} {
            continue
        }
        set key [string tolower $parameter]
        if {![dict exists $reported $key] || ![is_finite [dict get $reported $key]]} {
            fail "ngspice did not report $parameter in $folder"
        }
        set readback [dict get $reported $key]
        if {abs($readback - $value) > 1e-5 * abs($value) + 1e-9} {
            fail "$parameter is $readback in $folder, $value was set"
        }
    }
}

# Reads the protocol lines of one run. A write that does not flip is a
# result only where the stage allows it.
proc mpv::read_result {log {stage vector} {source log}} {
    set result [dict create]
    foreach key {wm_ps flipped wl_pulse_ps} {
        set values [regexp -all -line -inline "^\\s*$key\\s*=\\s*(\\S*)\\s*\$" $log]
        if {[llength $values] == 0} {
            fail "no '$key = ' line in $source"
        }
        if {[llength $values] > 2} {
            fail "more than one '$key = ' line in $source"
        }
        set value [lindex $values 1]
        if {![is_finite $value]} {
            fail "'$key = $value' in $source is not a number"
        }
        dict set result $key $value
    }
    set flipped [dict get $result flipped]
    if {$flipped ne "0" && $flipped ne "1"} {
        fail "'flipped = $flipped' in $source is neither 0 nor 1"
    }
    # A margin as long as the pulse means the node crossed 70% before the
    # word line rose, so the cell never held its starting state.
    if {$flipped == 1 && [dict get $result wm_ps] >= [dict get $result wl_pulse_ps]} {
        fail "the cell flipped before the word line rose at $stage ($source): margin [dict get $result wm_ps] ps, pulse [dict get $result wl_pulse_ps] ps"
    }
    if {$flipped == 0} {
        if {$stage ne "vector"} {
            fail "the write did not flip the cell at $stage ($source), so no gradient exists"
        }
        if {[dict get $result wm_ps] >= 0} {
            fail "a write that did not flip has a margin of [dict get $result wm_ps] ps in $source"
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Sensitivities and vector
# ------------------------------------------------------------------------------

proc mpv::gradient {plus minus sigma} {
    return [expr {($plus - $minus) / (2.0 * $sigma)}]
}

# rows: list of dicts with path kind w l sigma plus minus
proc mpv::write_sensitivity {path rows} {
    variable sensitivity_columns
    set text [format "%-36s %-5s %8s %8s %12s %12s %12s %14s\n" {*}$sensitivity_columns]
    foreach row $rows {
        # the gradient follows the rounded columns, so that the file is consistent
        set sigma [format %.6e [dict get $row sigma]]
        set plus  [format %.4f [dict get $row plus]]
        set minus [format %.4f [dict get $row minus]]
        append text [format "%-36s %-5s %8.4f %8.4f %12s %12s %12s %14.6e\n" \
            [dict get $row path] [dict get $row kind] [dict get $row w] [dict get $row l] \
            $sigma $plus $minus [gradient $plus $minus $sigma]]
    }
    write_text $path $text
}

proc mpv::read_sensitivity {path} {
    variable sensitivity_columns
    set text [read_text $path "sensitivity"]
    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $sensitivity_columns} {
        fail "sensitivity file $path: the first line must be the header '$sensitivity_columns'"
    }

    set rows {}
    set names {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $sensitivity_columns]} {
            fail "sensitivity file $path, line $number: [llength $fields] fields, [llength $sensitivity_columns] expected"
        }
        lassign $fields name kind width length sigma plus minus gradient
        if {$kind ni {nmos pmos}} {
            fail "sensitivity file $path, line $number: kind '$kind' is neither nmos nor pmos"
        }
        if {![regexp {^[a-z0-9_.]+$} $name]} {
            fail "sensitivity file $path, line $number: '$name' is not a device path"
        }
        if {$name in $names} {
            fail "sensitivity file $path, line $number: device $name appears twice"
        }
        foreach field {width length sigma plus minus gradient} {
            if {![is_finite [set $field]]} {
                fail "sensitivity file $path, line $number: $field '[set $field]' is not a number"
            }
        }
        if {$sigma <= 0 || $width <= 0 || $length <= 0} {
            fail "sensitivity file $path, line $number: sizes and sigma must be positive"
        }
        set expected [gradient $plus $minus $sigma]
        if {abs($expected - $gradient) > 1e-4 * abs($expected) + 1e-6} {
            fail "sensitivity file $path, line $number: gradient $gradient does not follow from the margins ($expected)"
        }
        lappend names $name
        lappend rows [dict create path $name kind $kind w $width l $length \
            sigma $sigma plus $plus minus $minus gradient $gradient]
    }
    if {[llength $rows] == 0} {
        fail "sensitivity file $path has no devices"
    }
    return $rows
}

# du_i = -k G_i s_i^2 / s_M, s_M = sqrt(sum (G_i s_i)^2)
proc mpv::vector {rows k} {
    if {![is_finite $k] || $k <= 0} {
        fail "k must be a positive number, not '$k'"
    }
    set sum 0.0
    foreach row $rows {
        set sum [expr {$sum + pow([dict get $row gradient] * [dict get $row sigma], 2)}]
    }
    set metric_sigma [expr {sqrt($sum)}]
    if {$metric_sigma <= 0} {
        fail "every gradient is zero, so the vector has no direction"
    }
    set shifts [dict create]
    foreach row $rows {
        set gradient [dict get $row gradient]
        set sigma [dict get $row sigma]
        dict set shifts [dict get $row path] [expr {-$k * $gradient * $sigma * $sigma / $metric_sigma}]
    }
    return [dict create k $k metric_sigma $metric_sigma shifts $shifts]
}

proc mpv::format_vector {rows vector} {
    set text [format "%-36s %-5s %12s %12s %8s\n" device kind sigma_v shift_v sigmas]
    foreach row $rows {
        set shift [dict get $vector shifts [dict get $row path]]
        append text [format "%-36s %-5s %12.6e %12.6e %8.4f\n" [dict get $row path] \
            [dict get $row kind] [dict get $row sigma] $shift [expr {$shift / [dict get $row sigma]}]]
    }
    append text [format "%-36s %12.4f\n" s_m_ps [dict get $vector metric_sigma]]
    append text [format "%-36s %12.4f\n" shift_ps [expr {-[dict get $vector k] * [dict get $vector metric_sigma]}]]
    return $text
}
