#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# snm_post.tcl  rotated-axis read noise margin
# ------------------------------------------------------------------------------
#
# Each curve file holds the sweep, the forced node and the free node in three
# columns (snm_left.dat forces QB, snm_right.dat forces Q). Lobe a is the state
# that holds Q high, lobe b the state that holds Q low.

set minimumPoints 10
set forcingLimit  1e-3
set numberPattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

# ------------------------------------------------------------------ input
proc readCurve {path} {
    global minimumPoints numberPattern forcingLimit

    if {![file isfile $path]} {
        error "curve file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set sweep {}
    set response {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 3} {
            error "$path line $lineNumber: expected 3 fields, found [llength $fields]"
        }
        foreach field $fields {
            if {![regexp $numberPattern $field]} {
                error "$path line $lineNumber: '$field' is not a number"
            }
        }
        lassign $fields x forced y
        if {[llength $sweep] > 0 && $x <= [lindex $sweep end]} {
            error "$path line $lineNumber: sweep value $x does not increase"
        }

        # A failed sweep leaves the previous plot current, and wrdata then
        # writes that plot, so the forced node is checked against the sweep.
        if {abs($forced - $x) > $forcingLimit} {
            error "$path line $lineNumber: forced node at $forced V, sweep at $x V"
        }
        lappend sweep $x
        lappend response $y
    }

    if {[llength $sweep] == 0} {
        error "curve file $path is empty"
    }
    if {[llength $sweep] < $minimumPoints} {
        error "$path holds [llength $sweep] points, at least $minimumPoints are needed"
    }
    return [list $sweep $response]
}

# ------------------------------------------------------------------ rotation
# Butterfly plane: x is QB, y is Q. The rotated axes are u along the diagonal
# and v across it, and both curves are returned with v increasing.
proc rotate {xs ys path} {
    set root2 [expr {sqrt(2.0)}]
    set vs {}
    set us {}
    foreach x $xs y $ys {
        lappend us [expr {($x + $y) / $root2}]
        lappend vs [expr {($y - $x) / $root2}]
    }
    if {[lindex $vs 0] > [lindex $vs end]} {
        set vs [lreverse $vs]
        set us [lreverse $us]
    }
    for {set i 1} {$i < [llength $vs]} {incr i} {
        if {[lindex $vs $i] <= [lindex $vs [expr {$i - 1}]]} {
            error "$path: curve folds back on the rotated axis near point $i"
        }
    }
    return [list $vs $us]
}

proc interpolate {vs us v} {
    set low 0
    set high [expr {[llength $vs] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $vs $middle] <= $v} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set v0 [lindex $vs $low]
    set v1 [lindex $vs $high]
    set u0 [lindex $us $low]
    set u1 [lindex $us $high]
    return [expr {$u0 + ($u1 - $u0) * ($v - $v0) / ($v1 - $v0)}]
}

# ------------------------------------------------------------------ lobes
# The separation along u is the diagonal of the largest square, so the side is
# the separation over sqrt 2. A lobe whose separation never takes its sign is
# missing and scores zero.
proc lobes {left right} {
    lassign $left leftV leftU
    lassign $right rightV rightU

    set vLow  [expr {max([lindex $leftV 0], [lindex $rightV 0])}]
    set vHigh [expr {min([lindex $leftV end], [lindex $rightV end])}]
    if {$vLow >= $vHigh} {
        error "the two curves do not overlap on the rotated axis"
    }

    set grid [list $vLow $vHigh]
    foreach v [concat $leftV $rightV] {
        if {$v > $vLow && $v < $vHigh} {
            lappend grid $v
        }
    }

    set widestA 0.0
    set widestB 0.0
    foreach v $grid {
        set separation [expr {[interpolate $leftV $leftU $v] - [interpolate $rightV $rightU $v]}]
        set widestA [expr {max($widestA, $separation)}]
        set widestB [expr {max($widestB, -$separation)}]
    }
    set root2 [expr {sqrt(2.0)}]
    return [list [expr {$widestA / $root2}] [expr {$widestB / $root2}]]
}

# ------------------------------------------------------------------ main
proc main {arguments} {
    global env

    if {[llength $arguments] > 1} {
        error "usage: snm_post.tcl ?RUN_DIR?"
    } elseif {[llength $arguments] == 1} {
        set folder [lindex $arguments 0]
    } elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set folder $env(SIGNOFF_DIR)
    } else {
        error "no run folder given and SIGNOFF_DIR is not set"
    }
    if {![file isdirectory $folder]} {
        error "run folder $folder does not exist"
    }

    set leftPath  [file join $folder snm_left.dat]
    set rightPath [file join $folder snm_right.dat]
    lassign [readCurve $leftPath]  leftSweep  leftResponse
    lassign [readCurve $rightPath] rightSweep rightResponse

    set left  [rotate $leftSweep $leftResponse $leftPath]
    set right [rotate $rightResponse $rightSweep $rightPath]
    lassign [lobes $left $right] lobeA lobeB

    set snm [expr {min($lobeA, $lobeB)}]
    puts [format "rsnm_mv = %.3f" [expr {1e3 * $snm}]]
    puts [format "rsnm_lobe_a_mv = %.3f" [expr {1e3 * $lobeA}]]
    puts [format "rsnm_lobe_b_mv = %.3f" [expr {1e3 * $lobeB}]]
}

if {[catch {main $argv} message]} {
    puts stderr "snm_post: error: $message"
    exit 1
}
