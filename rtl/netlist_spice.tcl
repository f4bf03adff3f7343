#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# netlist_spice.tcl  Yosys JSON netlist to kit-cell SPICE
# ------------------------------------------------------------------------------
# Usage: tclsh netlist_spice.tcl NETLIST.json STDCELL.spice OUT.spice [TOP]

package require json

proc fail {message} {
    puts stderr "netlist_spice: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------- kit pin order
# Continuation lines are joined first so that a long .subckt line is read whole.
proc kit_pins {path} {
    set text [regsub -all {\n\+} [read_text $path] " "]
    set pins [dict create]
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            dict set pins [lindex $words 1] [lrange $words 2 end]
        }
    }
    if {[dict size $pins] == 0} {
        fail "no .subckt found in $path"
    }
    return $pins
}

# ---------------------------------------------------------------- net names
proc spice_name {name} {
    set name [string trimleft $name "\\"]
    return [regsub -all {[^A-Za-z0-9_]} $name "_"]
}

proc net_names {module} {
    set names [dict create]

    dict for {port body} [dict get $module ports] {
        set bits [dict get $body bits]
        if {[llength $bits] != 1} {
            fail "port $port is a bus, only scalar ports are supported"
        }
        set bit [lindex $bits 0]
        if {![string is integer -strict $bit]} {
            fail "port $port is tied to constant $bit"
        }
        if {[dict exists $names $bit]} {
            fail "ports [dict get $names $bit] and $port share one net"
        }
        dict set names $bit [spice_name $port]
    }

    dict for {net body} [dict get $module netnames] {
        set bits [dict get $body bits]
        for {set index 0} {$index < [llength $bits]} {incr index} {
            set bit [lindex $bits $index]
            if {![string is integer -strict $bit] || [dict exists $names $bit]} {
                continue
            }
            set name [spice_name $net]
            if {[llength $bits] > 1} {
                append name "_$index"
            }
            dict set names $bit $name
        }
    }
    return $names
}

# ---------------------------------------------------------------- main
if {[llength $argv] < 3 || [llength $argv] > 4} {
    puts stderr "usage: netlist_spice.tcl NETLIST.json STDCELL.spice OUT.spice ?TOP?"
    exit 2
}
lassign $argv json_path kit_path out_path top

if {[catch {json::json2dict [read_text $json_path]} design]} {
    fail "cannot parse $json_path: $design"
}
set pins [kit_pins $kit_path]

set modules [dict get $design modules]
if {$top eq ""} {
    set tops {}
    dict for {name body} $modules {
        if {[dict exists $body attributes top]} {
            lappend tops $name
        }
    }
    if {[llength $tops] != 1} {
        fail "expected one top module, found [llength $tops]"
    }
    set top [lindex $tops 0]
}
if {![dict exists $modules $top]} {
    fail "module $top not in $json_path"
}
set module [dict get $modules $top]
set names  [net_names $module]

set lines {}
lappend lines "* [string repeat - 78]"
lappend lines "* [file tail $out_path]  $top in SG13G2 standard cells"
lappend lines "* [string repeat - 78]"
lappend lines "* Generated from [file tail $json_path] and the kit's standard-cell SPICE."
lappend lines ""
lappend lines ".subckt $top [join [concat [dict keys [dict get $module ports]] {VDD VSS}]]"

set count 0
dict for {cell body} [dict get $module cells] {
    set type [dict get $body type]
    if {![dict exists $pins $type]} {
        fail "cell $cell of type $type is not in $kit_path"
    }
    set connections [dict get $body connections]
    set nodes {}
    foreach pin [dict get $pins $type] {
        if {$pin eq "VDD" || $pin eq "VSS"} {
            lappend nodes $pin
            continue
        }
        if {![dict exists $connections $pin]} {
            fail "cell $cell ($type) leaves pin $pin unconnected"
        }
        set bit [lindex [dict get $connections $pin] 0]
        if {![string is integer -strict $bit]} {
            fail "cell $cell ($type) pin $pin is tied to constant $bit, map it to a tie cell"
        }
        lappend nodes [dict get $names $bit]
    }
    dict for {pin bits} $connections {
        if {[lsearch -exact [dict get $pins $type] $pin] < 0} {
            fail "cell $cell ($type) has pin $pin that the kit does not define"
        }
    }
    lappend lines "X[spice_name $cell] [join $nodes] $type"
    incr count
}
if {$count == 0} {
    fail "module $top has no cells"
}
lappend lines ".ends $top"

set channel [open $out_path w]
puts $channel [join $lines "\n"]
close $channel
puts "netlist_spice: $count cells written to $out_path"
