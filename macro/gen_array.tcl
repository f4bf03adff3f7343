#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# gen_array.tcl  types out the array netlist and macro wiring
# ------------------------------------------------------------------------------

set rows    16
set columns 16

# estimated load of a control wire across the columns, fF
set control_wire_ff   16

# ISOE runs only from the pulse generator to the column control beside it,
# about half the run of a line across the columns, fF
set isolation_wire_ff 8

set here [file dirname [file normalize [info script]]]
if {[llength $argv] > 0} {
    set here [lindex $argv 0]
}

proc range {name count} {
    set names {}
    for {set i 0} {$i < $count} {incr i} {
        lappend names $name$i
    }
    return $names
}

proc wrap {words} {
    set lines {}
    set line ""
    foreach word $words {
        if {[string length "$line $word"] > 78} {
            lappend lines $line
            set line "+"
        }
        append line " $word"
    }
    lappend lines $line
    return [string trimleft [join $lines "\n"]]
}

# ------------------------------------------------------------------ array
set out [open [file join $here gwarm_array.spice] w]
puts $out "* ------------------------------------------------------------------------------"
puts $out "* gwarm_array.spice  16 by 16 bitcells"
puts $out "* ------------------------------------------------------------------------------"
puts $out "* Typed out by macro/gen_array.tcl. Do not edit by hand."
set ports [concat [range WL $rows] [range BL $columns] [range BLB $columns] VDD VSS]
puts $out [wrap [concat .subckt gwarm_array $ports]]
puts $out ""
puts $out "* cells"
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        puts $out "xcell_${r}_${c} WL$r BL$c BLB$c VDD VSS gwarm_bitcell"
    }
}
puts $out ".ends gwarm_array"
close $out

# ------------------------------------------------------------------ initial state
# Benches start the transient from these values (uic). A cross-coupled cell
# left to the operating point settles at its metastable point, and 256 of
# them make the operating point very slow.
set out [open [file join $here gwarm_array_ic.spice] w]
puts $out "* ------------------------------------------------------------------------------"
puts $out "* gwarm_array_ic.spice  every cell starts holding 0"
puts $out "* ------------------------------------------------------------------------------"
puts $out "* Typed out by macro/gen_array.tcl. Do not edit by hand."
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        puts $out ".ic v(xarray.xcell_${r}_${c}.q)=0 v(xarray.xcell_${r}_${c}.qb)=\{vdd\}"
    }
}
close $out

# ------------------------------------------------------------------ write initial state
# Row 15 starts opposite to what the write bench writes into it: the critical
# cell xcell_15_15 from data_cell, the other columns from data_rest, so that
# every written cell flips. The two parameters come from the deck.
set out [open [file join $here gwarm_array_ic_write.spice] w]
puts $out "* ------------------------------------------------------------------------------"
puts $out "* gwarm_array_ic_write.spice  initial state of the write bench"
puts $out "* ------------------------------------------------------------------------------"
puts $out "* Typed out by macro/gen_array.tcl. Do not edit by hand."
set written [expr {$rows - 1}]
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set cell xarray.xcell_${r}_${c}
        if {$r != $written} {
            puts $out ".ic v($cell.q)=0 v($cell.qb)=\{vdd\}"
            continue
        }
        set data [expr {$c == $columns - 1 ? "data_cell" : "data_rest"}]
        puts $out ".ic v($cell.q)=\{vdd*(1-$data)\} v($cell.qb)=\{vdd*$data\}"
    }
}
close $out

# ------------------------------------------------------------------ wiring
set out [open [file join $here gwarm_wiring.spice] w]
puts $out "* ------------------------------------------------------------------------------"
puts $out "* gwarm_wiring.spice  block instances of the macro"
puts $out "* ------------------------------------------------------------------------------"
puts $out "* Typed out by macro/gen_array.tcl. Do not edit by hand."
puts $out "* Included inside the gwarm subcircuit and at the top level of the benches"
puts $out "* that probe the array, so that xarray stays a top-level instance there."
puts $out ""
puts $out "* sequencer"
puts $out "xctrl CLK RST_N CE WE A0 A1 A2 A3 DONE START RD PCH_N WDE AQ0 AQ1 AQ2 AQ3 VDD VSS gwarm_ctrl"
puts $out ""
puts $out "* pulse generator and row decoder"
puts $out "xpulse START RD TRIM0 TRIM1 WLEN SAE ISOE DONE VDD VSS gwarm_pulsegen"
puts $out [wrap [concat xrowdec AQ0 AQ1 AQ2 AQ3 WLEN [range WL $rows] VDD VSS gwarm_rowdec]]
puts $out ""
puts $out "* array"
puts $out [wrap [concat xarray $ports gwarm_array]]
puts $out ""
puts $out "* column control, once for the 16 columns"
puts $out "xcolctl PCH_N WDE ISOE CLK PCL WENB WEN ISOG CKB VDD VSS gwarm_colctl"
puts $out ""
puts $out "* columns"
for {set c 0} {$c < $columns} {incr c} {
    puts $out "xcolio_$c BL$c BLB$c PCL WEN WENB WDE CLK CKB D$c VDD VSS gwarm_colio"
    puts $out "xsense_$c BL$c BLB$c SAE ISOG RST_N Q$c VDD VSS gwarm_sense"
}
puts $out ""
puts $out "* control wire across the columns"
foreach net {PCH_N WDE SAE CLK WLEN PCL WENB WEN ISOG CKB} {
    puts $out "xcw_[string tolower $net] $net VSS cparasitic C=${control_wire_ff}f"
}
puts $out ""
puts $out "* isolation enable, pulse generator to column control"
puts $out "xcw_isoe ISOE VSS cparasitic C=${isolation_wire_ff}f"
close $out
