# ------------------------------------------------------------------------------
# gwarm_array.tcl  Magic layout of the 16 x 16 bitcell array
# ------------------------------------------------------------------------------
# Run by make layout from the repository root. It writes gwarm_array.gds and
# the .mag views into build/layout/.
#
# Orientation: row 0 is at the bottom and column 0 at the left. The row
# decoder stands beside the left edge, where the word lines are labelled, and
# the column circuits stand below row 0, where the bit lines are labelled.
# xcell_15_15 (top right) is therefore the cell farthest from both.

source [file join [file dirname [file normalize [info script]]] tracks.tcl]

set out [file normalize build/layout]
file mkdir $out
cd $out
file delete -force {*}[glob -nocomplain gwarm_array.* gwarm_bitcell.* gwarm_tie.*]

set rows    16
set columns 16

# ------------------------------------------------------------------ pitch, um
set width      $column_pitch
set height     2.745
set tie_width  2.40

# The cell's devices are drawn in a core of 1.74 um, centred in the column,
# and the margin on each side leaves room for the shield on the column edge.
set inset      [expr {($width - 1.74) / 2}]

# ------------------------------------------------------------------ drawing
proc um {value} {
    return [format "%.3fum" $value]
}

# A rectangle, mirrored about the cell's vertical centre line when asked.
proc rect {layer x0 y0 x1 y1 {mirror 0}} {
    global width
    if {$mirror} {
        lassign [list [expr {$width - $x1}] [expr {$width - $x0}]] x0 x1
    }
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# A rectangle of the bitcell, x given in its core.
proc core {layer x0 y0 x1 y1 mirror} {
    global inset
    rect $layer [expr {$x0 + $inset}] $y0 [expr {$x1 + $inset}] $y1 $mirror
}

proc mark {text layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
    label $text c $layer
}

# ------------------------------------------------------------------ bitcell
# Left half: pass gate PGL on a vertical stub, pull-down PDL and pull-up PUL
# on horizontal bands, and node Q. The right half is its mirror image with
# node QB. Each half's storage node runs in Metal1 to the contact on the
# far inverter's gate, the two tracks at different heights.
proc half {mirror} {
    global height inset
    set m $mirror

    # bit-line contact, shared with the cell below or above
    core ndiff     0.135 -0.150 0.435 0.150 $m
    core ndiffc    0.205 -0.080 0.365 0.080 $m
    core m1        0.135 -0.150 0.435 0.150 $m
    core m2contact 0.185 -0.100 0.385 0.100 $m
    core m2        0.185 -0.150 0.385 $height $m

    # pass-gate stub and pull-down band
    core ndiff     0.210  0.150 0.360 0.720 $m
    core ndiff     0.210  0.720 0.870 1.220 $m
    core ndiffc    0.280  0.890 0.440 1.050 $m
    core ndiffc    0.790  0.890 0.950 1.050 $m

    # word line, pull-down and pull-up gate
    core poly      -$inset 0.230 0.870 0.360 $m
    core poly      0.550  0.540 0.680 1.700 $m
    core poly      0.480  1.700 0.680 2.525 $m

    # pull-up band and the supply stem to the shared contact
    core nwell     -$inset 1.810 0.870 $height $m
    core pdiff     0.110  2.195 0.870 2.345 $m
    core pdiff     0.110  2.120 0.410 2.420 $m
    core pdiffc    0.180  2.190 0.340 2.350 $m
    core pdiff     0.795  2.345 0.870 2.595 $m
    core pdiff     0.720  2.595 0.870 2.895 $m
    core pdiffc    0.790  2.665 0.950 2.825 $m

    # rails
    core m1        -$inset 0.330 0.870 0.490 $m
    core m1        0.790  0.330 0.950 1.100 $m
    core m1        -$inset 2.615 0.870 2.875 $m

    # storage node, and its track to the far gate
    if {$mirror} {
        set own 1.440
        set far 1.920
    } else {
        set own 1.920
        set far 1.440
    }
    core m1        0.180  0.840 0.440 2.400 $m
    core m1        0.180  [expr {$far - 0.080}] 1.120 [expr {$far + 0.080}] $m
    core poly      0.550  [expr {$own - 0.150}] 0.850 [expr {$own + 0.150}] $m
    core pcontact  0.620  [expr {$own - 0.080}] 0.780 [expr {$own + 0.080}] $m
    core m1        0.620  [expr {$own - 0.130}] 0.780 [expr {$own + 0.130}] $m
}

load gwarm_bitcell -silent
half 0
half 1
foreach {text x} [list Q [expr {$inset + 0.310}] QB [expr {$width - $inset - 0.310}]] {
    mark $text m1 $x 1.600 $x 1.600
}
save gwarm_bitcell

# ------------------------------------------------------------------ tie cell
# One row of the edge column: substrate tie, NWell tie, the supply straps in
# Metal2, the word-line contact and a dummy gate where a mirrored bitcell
# would have its pull-down and pull-up gate. The array lies to its right.
# Ties in the two edge columns alone are enough for LU.b and LU.a: no
# diffusion of the array lies more than 15.3 um from one, against 20 um.
load gwarm_tie -silent
set t $tie_width

# word line and its contact
rect poly      0.100  0.230 $t    0.360
rect poly      0.100  0.145 0.400 0.445
rect pcontact  0.170  0.215 0.330 0.375
rect m1        0.120  0.145 0.420 0.445

# dummy gate
rect poly      [expr {$t - 0.680}] 0.540 [expr {$t - 0.550}] 1.700
rect poly      [expr {$t - 0.680}] 1.700 [expr {$t - 0.480}] 2.525

# substrate tie on the ground rail
rect m1        0.620  0.330 $t    0.490
rect psubdiff  0.600  0.750 1.100 1.250
rect psubdiffcont 0.770 0.920 0.930 1.080
rect m1        0.700  0.305 1.000 1.130
rect m2contact 0.750  0.310 0.950 0.510
rect m2        0.700  -0.150 1.000 $height

# NWell tie on the supply rail
rect nwell     0.000  1.810 $t    $height
rect nsubdiff  1.250  2.050 1.650 2.400
rect nsubdiffcont 1.370 2.120 1.530 2.280
rect m1        1.300  2.070 1.600 2.875
rect m1        1.200  2.615 $t    2.875
rect m2contact 1.350  2.645 1.550 2.845
rect m2        1.300  -0.150 1.600 $height
save gwarm_tie

# ------------------------------------------------------------------ array
# Odd rows are flipped upside down, so that each pair of rows shares its
# bit-line contacts and every other pair its supply contact. Odd columns are
# flipped sideways, so that every cell sees the same neighbours.
load gwarm_array -silent

# Places a cell by its lower-left corner as drawn, whatever its flips.
proc place {cell name x y flip_x flip_y cell_width} {
    global height
    set orientation [lindex {0 v h 180} [expr {$flip_x * 2 + $flip_y}]]
    set x [expr {$x + $flip_x * $cell_width}]
    set y [expr {$y + $flip_y * $height}]
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
    identify $name
}

set left   $tie_width
set right  [expr {$tie_width + $columns * $width}]
set top    [expr {$rows * $height}]

for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$r * $height}]
    set flip [expr {$r % 2}]
    for {set c 0} {$c < $columns} {incr c} {
        place gwarm_bitcell xcell_${r}_${c} [expr {$left + $c * $width}] $y [expr {$c % 2}] $flip $width
    }

    # edge columns, the right one the mirror image of the left
    place gwarm_tie xtie_left_$r  0      $y 0 $flip $tie_width
    place gwarm_tie xtie_right_$r $right $y 1 $flip $tie_width
}

# dummy word lines beyond the first and last rows
box [um $left] [um -0.360] [um $right] [um -0.230]
paint poly
box [um $left] [um [expr {$top + 0.230}]] [um $right] [um [expr {$top + 0.360}]]
paint poly

# ------------------------------------------------------------------ shields
# A grounded Metal2 shield on every column edge, the two outer edges too, so
# that every bit line sees the same neighbours. Each shield lands on the
# ground rail of every row through a via on a widened piece of the rail.
set half_track [expr {$track_width / 2}]
for {set c 0} {$c <= $columns} {incr c} {
    set x [expr {$left + $c * $width}]
    box [um [expr {$x - $half_track}]] [um -0.150] [um [expr {$x + $half_track}]] [um [expr {$top + 0.150}]]
    paint m2
    for {set r 0} {$r < $rows} {incr r} {
        if {$r % 2} {
            set y [expr {($r + 1) * $height - 0.420}]
        } else {
            set y [expr {$r * $height + 0.420}]
        }
        box [um [expr {$x - 0.150}]] [um [expr {$y - 0.105}]] [um [expr {$x + 0.150}]] [um [expr {$y + 0.105}]]
        paint m1
        box [um [expr {$x - 0.100}]] [um [expr {$y - 0.100}]] [um [expr {$x + 0.100}]] [um [expr {$y + 0.100}]]
        paint m2contact
    }
}

# ------------------------------------------------------------------ ports
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$r % 2 ? ($r + 1) * $height - 0.295 : $r * $height + 0.295}]
    mark WL$r m1 0.220 [expr {$y - 0.050}] 0.320 [expr {$y + 0.050}]
}
for {set c 0} {$c < $columns} {incr c} {
    set x0 [expr {$left + $c * $width}]
    if {$c % 2} {
        set bl  [expr {$x0 + $width - $track_bl}]
        set blb [expr {$x0 + $width - $track_blb}]
    } else {
        set bl  [expr {$x0 + $track_bl}]
        set blb [expr {$x0 + $track_blb}]
    }
    mark BL$c  m2 [expr {$bl - 0.050}]  0.200 [expr {$bl + 0.050}]  0.300
    mark BLB$c m2 [expr {$blb - 0.050}] 0.200 [expr {$blb + 0.050}] 0.300
}
mark VSS m2 0.800 1.500 0.900 1.600
mark VDD m2 1.400 1.500 1.500 1.600

save gwarm_array
select top cell
gds write gwarm_array.gds
puts "gwarm_array: [format %.3f [expr {$right + $tie_width}]] um by [format %.3f $top] um"
quit -noprompt
