# ------------------------------------------------------------------------------
# tracks.test  column cells' Metal2 tracks on the array's
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root layout tracks.py]
set cases  [file join $root tests cases]
set built  [file join $root build layout]

# Without a Python that carries the klayout module every test fails.
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
} else {
    set python [lindex [auto_execok python3] 0]
}

# ------------------------------------------------------------------ utilities
# Exit status, then the lines printed, with runs of blanks squeezed, then
# standard error
proc tracks {args} {
    if {$::python eq ""} {
        return [list -1 "no Python found"]
    }
    set status [catch {exec $::python $::script {*}$args 2>@1} output options]
    if {$status != 0} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set lines [list $status]
    foreach line [split [string trim $output] \n] {
        if {$line eq "child process exited abnormally"} {
            continue
        }
        lappend lines [regsub -all {\s+} [string trim $line] " "]
    }
    return $lines
}

proc case {name} {
    return [file join $::cases tracks_$name.cif]
}

# ------------------------------------------------------------------ known answers
# Two columns from x = 1 um at a 2 um pitch, the second mirrored. The tie
# strap left of the strip and the strap that stops short of the edge must
# not count.
test tracks-known-1 {cell tracks on a two-column array} -body {
    tracks [case array] bottom [case cell] top 1.0 2.0 2
} -result {0 {tracks: top top against top bottom, 2 columns, 7 tracks, 0 mismatches}}

test tracks-known-2 {BLB 50 nm off its track, in both columns} -body {
    tracks [case array] bottom [case cell_shifted] top 1.0 2.0 2
} -result {1 {missing 2.450 2.650 cell track not in top} {missing 3.350 3.550 cell track not in top} {extra 2.400 2.600 top track not in the cell} {extra 3.400 3.600 top track not in the cell} {tracks: top top against top bottom, 2 columns, 7 tracks, 4 mismatches}}

# An array whose second column is drawn like the first, not mirrored
test tracks-known-3 {second column of the array not mirrored} -body {
    tracks [case array_unmirrored] bottom [case cell] top 1.0 2.0 2
} -result {1 {missing 3.400 3.600 cell track not in top} {missing 4.500 4.700 cell track not in top} {extra 3.300 3.500 top track not in the cell} {extra 4.400 4.600 top track not in the cell} {tracks: top top against top bottom, 2 columns, 7 tracks, 4 mismatches}}

test tracks-known-4 {column origin 0.1 um off} -body {
    lindex [tracks [case array] bottom [case cell] top 1.1 2.0 2] end
} -result {tracks: top top against top bottom, 2 columns, 7 tracks, 14 mismatches}

# ------------------------------------------------------------------ bad input
test tracks-input-1 {garbled layout} -body {
    set result [tracks [case array] bottom [case garbled] top 1.0 2.0 2]
    list [lindex $result 0] [string match "tracks: error: cannot read*" [lindex $result 1]]
} -result {2 1}

test tracks-input-2 {missing layout} -body {
    set result [tracks [case array] bottom [case absent] top 1.0 2.0 2]
    list [lindex $result 0] [string match "tracks: error: cannot read*" [lindex $result 1]]
} -result {2 1}

test tracks-input-3 {cell without Metal2} -body {
    tracks [case array] bottom [case no_metal2] top 1.0 2.0 2
} -result {2 {tracks: error: cell top has no Metal2}}

test tracks-input-4 {edge that is neither top nor bottom} -body {
    lindex [tracks [case array] left [case cell] top 1.0 2.0 2] 0
} -result 2

test tracks-input-5 {pitch that is no number} -body {
    lindex [tracks [case array] bottom [case cell] top 1.0 pitch 2] 0
} -result 2

# ------------------------------------------------------------------ drawn cells
# The layouts that make layout draws: the column I/O cell abuts the array's
# bottom edge in each of its 16 columns from the 2.40 um tie column, and the
# sense amplifier abuts the column I/O cell's bottom edge.
test tracks-drawn-1 {gwarm_colio under gwarm_array} -body {
    lindex [tracks [file join $built gwarm_array.gds] bottom [file join $built gwarm_colio.gds] top 2.40 1.99 16] end
} -result {tracks: gwarm_colio top against gwarm_array bottom, 16 columns, 49 tracks, 0 mismatches}

# The column I/O cell's D pin also reaches its bottom edge, and the sense
# amplifier leaves that place free.
test tracks-drawn-2 {gwarm_sense under gwarm_colio} -body {
    tracks [file join $built gwarm_colio.gds] bottom [file join $built gwarm_sense.gds] top 0 1.99 1
} -result {1 {extra 0.895 1.095 gwarm_colio track not in the cell} {tracks: gwarm_sense top against gwarm_colio bottom, 1 columns, 4 tracks, 1 mismatches}}

# ------------------------------------------------------------------ summary
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
