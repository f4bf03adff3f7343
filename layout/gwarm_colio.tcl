# ------------------------------------------------------------------------------
# gwarm_colio.tcl  Magic layout of the column I/O cell
# ------------------------------------------------------------------------------
# Run by make layout from the repository root. It writes gwarm_colio.gds and
# the .mag view into build/layout/.
#
# The cell is one column wide and is drawn as an even column: the sense
# amplifier abuts the bottom edge and the array the top edge. Odd columns
# place it mirrored, so the shields and the edge rails of two neighbours
# overlap exactly.
#
# Metal2 belongs to the bit lines and shields except for one channel in the
# middle of the column, so every drop from Metal3 lands there. Three latch
# nets and the supply link between the two wells climb on Metal4.

source [file normalize layout/tracks.tcl]
source [file normalize layout/column.tcl]

set out [file normalize build/layout]
file mkdir $out
cd $out
file delete -force gwarm_colio.mag gwarm_colio.gds

set width $column_pitch
set half  [expr {$track_width / 2}]

# ------------------------------------------------------------------ grid, um
# Five Metal1 lanes, 0.34 apart: diffusion contacts on lanes 0, 2 and 4,
# gates on lanes 1 and 3, and Metal1 may pass over a gate on its lane.
set lane {0.315 0.655 0.995 1.335 1.675}
lassign $lane l0 l1 l2 l3 l4

# Metal2 channel between the bit-line tracks
set channel_left  [expr {[lindex $track_bl 0] + $half + 0.21}]
set channel_right [expr {$track_blb - $half - 0.21}]

# Metal4 tracks
set track_a 0.410
set track_b 0.820
set track_c 1.230

# ------------------------------------------------------------------ drawing
proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc mark {text layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
    label $text c $layer
}

proc via3 {x y} {
    rect m3   [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect m4   [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}]   [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal3 control line across the pitch, dropped to Metal1 at x
proc line {x y} {
    global width channel_left channel_right
    via1 $x $y
    rect m2 $channel_left [expr {$y - 0.145}] $channel_right [expr {$y + 0.145}]
    rect m3 0 [expr {$y - 0.1}] $width [expr {$y + 0.1}]
    rect m3contact [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# ------------------------------------------------------------------ devices
# A latch device: one gate on lane 2, a contact on lanes 0 and 4, and the
# diffusion widened to take the contacts since W is 0.15 um. The gate poly
# runs from g0 to g1.
proc device {diff contact y length g0 g1} {
    global l0 l2 l4
    rect $diff 0.165 [expr {$y - 0.075}] 1.825 [expr {$y + 0.075}]
    foreach x [list $l0 $l4] {
        rect $diff [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        cont $contact $x $y
    }
    set h [expr {$length / 2}]
    rect poly [expr {$l2 - $h}] $g0 [expr {$l2 + $h}] $g1
}

# A row of two gates on lanes 1 and 3 between contacts on lanes 0, 2 and 4.
# Narrow rows get the widened contact areas; wide rows get a column of
# contacts on each source and drain.
proc row {diff contact y0 y1 g0 g1} {
    global l0 l1 l2 l3 l4
    rect $diff 0.165 $y0 1.825 $y1
    set w [expr {$y1 - $y0}]
    if {$w < 0.3} {
        set y [expr {($y0 + $y1) / 2}]
        foreach x [list $l0 $l2 $l4] {
            rect $diff [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
            cont $contact $x $y
        }
    } else {
        set n [expr {int(($w - 0.14 + 0.18) / 0.34 + 1e-6)}]
        set first [expr {($y0 + $y1) / 2 - ($n - 1) * 0.17}]
        foreach x [list $l0 $l2 $l4] {
            for {set i 0} {$i < $n} {incr i} {
                cont $contact $x [expr {$first + $i * 0.34}]
            }
        }
    }
    foreach x [list $l1 $l3] {
        rect poly [expr {$x - 0.065}] $g0 [expr {$x + 0.065}] $g1
    }
}

# ==============================================================================
load gwarm_colio -silent

# ------------------------------------------------------------------ latch, NMOS
# NT1 and NT2 pass D and the feedback into DL, NL1 and NL2 are the pull-downs
# of the two inverters. DL runs on lane 1 through the whole latch; lane 3
# carries D, DLI or DLB in turn.

# D enters on Metal2 at the bottom edge and is dropped to NT1 at once
rect   m2              0.895    0.000    1.095    1.295
via1                     $l2    1.150
rect   m1              0.890    1.005    1.415    1.295
lane                     $l3    1.005    1.730
rect   m1              1.255    1.470    1.755    1.730
rect   m3contact       0.895    0.150    1.095    0.350
rect   m3              0.310    0.105    1.095    0.395
via3                $track_a    0.250

# CLK line, its edge riser to the latch gates, and a substrate tie
rect   m3              0.000    0.610   $width    0.810
rect   m3             -0.100    0.610    0.100    7.960
rect   psubdiff       -0.200    1.960    0.200    2.460
cont   psubdiffcont    0.000    2.110
via1                   0.000    2.330

lane                     $l1    1.470    9.200

# NT1
device ndiff ndiffc    1.600    0.130    1.345    2.385
rect   m1              0.235    1.470    0.735    1.730
pcont                    $l2    2.235
rect   m1              0.915    1.910    1.275    2.365
stack                  1.170    2.055    0.900    2.090

# NT2
device ndiff ndiffc    3.170    0.130    2.720    3.425
rect   m1              0.235    3.040    0.735    3.300
pcont                    $l2    2.870
rect   m1              0.915    2.545    1.275    3.000
stack                  1.170    2.690   -0.100    1.270
lane                     $l4    3.040    3.745
rect   m1              1.065    3.455    1.755    3.745
stack                  1.170    3.600    0.720    1.330
via3                $track_c    3.600
lane                     $l3    3.455    4.250

# NL2
device ndiff ndiffc    4.120    0.130    3.865    4.720
rect   m1             -0.105    3.970    0.395    4.270
via1                   0.000    4.120
rect   m1              1.255    3.990    1.755    4.250
pcont                    $l2    4.570
rect   m1              0.915    4.440    1.415    4.700

# NL1
device ndiff ndiffc    5.170    0.130    4.915    5.670
rect   m1             -0.105    5.020    0.395    5.320
via1                   0.000    5.170
lane                     $l3    4.440    6.165
rect   m1              1.255    5.040    1.755    5.300
pcont                    $l2    5.520
rect   m1              0.575    5.390    1.075    5.650
rect   m1              1.065    5.875    1.415    6.165
stack                  1.170    6.020    0.720    1.270
via3                $track_b    6.020

# ------------------------------------------------------------------ latch, PMOS
rect   nwell          -0.200    5.630 [expr {$width + 0.2}]   13.180

# PT2
device pdiff pdiffc    7.000    0.130    6.550    7.255
rect   m1              0.235    6.870    0.735    7.130
pcont                    $l2    6.700
rect   m1              0.915    6.375    1.275    6.830
stack                  1.170    6.520    0.900    2.090
lane                     $l4    6.870    7.460
rect   m1              1.065    7.170    1.755    7.460
stack                  1.170    7.315    0.720    1.330
via3                $track_c    7.315

# PT1
device pdiff pdiffc    8.290    0.130    7.845    8.545
rect   m1              0.235    8.160    0.735    8.420
pcont                    $l2    7.995
rect   m1              0.915    7.670    1.275    8.125
stack                  1.170    7.815   -0.100    1.270
lane                     $l4    8.160    8.760
rect   m1              1.065    8.470    1.755    8.760
stack                  1.170    8.615    0.310    1.270
via3                $track_a    8.615

# PL1, whose gate takes DL from lane 1
device pdiff pdiffc    9.370    0.500    8.920    9.625
pcont                    $l2    9.070
rect   m1              0.575    8.940    1.075    9.200
rect   m1             -0.105    9.240    0.395    9.500
rect   m1              1.255    9.240    1.755    9.500
lane                     $l3    9.240    9.915

# PL2, whose gate takes DLB from lane 3
device pdiff pdiffc   10.260    0.500    9.810   10.515
pcont                    $l2    9.960
rect   m1              0.915    9.625    1.415   10.090
stack                  1.170    9.770    0.720    1.270
via3                $track_b    9.770
rect   m1             -0.105   10.130    0.395   10.390
lane                     $l4   10.130   10.660
rect   m1              1.065   10.370    1.755   10.660
stack                  1.170   10.515    0.720    1.330
via3                $track_c   10.515

# supply rail of the latch and gate-driver well, tied and lifted to Metal4
rect   m1             -0.105    9.240    0.055   11.170
rect   m1             -0.105   10.840 [expr {$width + 0.105}]   11.170
rect   nsubdiff        0.550   10.840    1.530   11.170
cont   nsubdiffcont    0.700   11.005
cont   nsubdiffcont    1.380   11.005
stack                    $l2   11.020    0.310    1.270
via3                $track_a   11.020
rect   m4           [expr {$track_a - 0.1}]   10.875 [expr {$track_a + 0.1}]   22.560

# Metal4 risers: D, DLB and DLI
rect   m4           [expr {$track_a - 0.1}]    0.105 [expr {$track_a + 0.1}]    8.760
rect   m4           [expr {$track_b - 0.1}]    5.875 [expr {$track_b + 0.1}]   12.165
rect   m4           [expr {$track_c - 0.1}]    3.455 [expr {$track_c + 0.1}]   11.665

# the gate-driver inputs: DLI on lane 1, DLB on lane 3
pcont                    $l1   11.520
rect   poly            0.590   11.520    0.720   12.050
rect   m1              0.575   11.375    1.275   11.665
stack                  1.170   11.520    0.720    1.330
via3                $track_c   11.520
pcont                    $l3   12.200
rect   m1              1.065   11.875    1.415   12.330
stack                  1.170   12.020    0.720    1.270
via3                $track_b   12.020

# CKB line and its edge riser
rect   m3              0.000   12.380   $width   12.580
rect   m3              1.890    1.910    2.090   12.580

# ------------------------------------------------------------------ gate drivers
# PG2 and PG4 from WEN, NG1 to NG4 to ground. Their DLI and DLB gates run on
# from the PMOS row into the NMOS row.
row    pdiff pdiffc   12.420   12.870   12.050   14.115
lane                     $l0   12.515   15.900
lane                     $l4   12.515   15.900
lane                     $l2   12.515   13.045
line                     $l2   12.900

# WENB from the bar between the two NMOS rows, down lane 1
rect   m1              0.575   13.255    0.925   13.545
line                   0.820   13.400
lane                     $l1   13.255   14.580

row    ndiff ndiffc   13.785   13.935   13.605   14.115
lane                     $l2   13.730   15.310

rect   poly            0.590   14.300    1.400   14.600
pcont                    $l1   14.450

row    ndiff ndiffc   14.785   14.935   14.600   15.115

# ground line on both shields
via1                     $l2   15.310
rect   m2           $channel_left   15.165 $channel_right   15.455
rect   m3             -0.100   15.165 [expr {$width + 0.1}]   15.455
foreach x [list $l2 0 $width] {
    rect   m3contact    [expr {$x - 0.1}]   15.210 [expr {$x + 0.1}]   15.410
}

# ------------------------------------------------------------------ write drivers
# NDL and NDR on BL and BLB, mirror images about the centre, with their
# gates dropped from lanes 0 and 4 below. NWF is the footer, in two fingers.
pcont                    $l1   15.770
pcont                    $l3   15.770
pair   m1              0.235   15.640    0.735   15.900

row    ndiff ndiffc   16.020   17.520   15.620   17.700
pair   m1              0.235   16.130    0.515   17.715
via1                [lindex $track_bl 0]   17.570
via1                $track_blb   17.570
lane                     $l2   16.130   18.670

row    ndiff ndiffc   18.070   18.820   17.880   19.350
pair   m1             -0.105   18.100    0.395   18.790
via1                   0.000   18.445
via1                  $width   18.445
rect   poly            0.590   19.050    1.400   19.350
pcont                    $l2   19.200
rect   m1              0.915   19.070    1.275   19.525
line                   1.170   19.380

# ------------------------------------------------------------------ precharge
# PP1 and PP2 from VDD, mirror images, and the equaliser PEQ; all three
# gates meet on one bar under the PCL drop.
rect   nwell          -0.200   19.130 [expr {$width + 0.2}]   22.820

rect   pdiff           0.165   19.720    1.825   20.220
pair   pdiffc          0.235   19.890    0.395   20.050
rect   poly            0.930   19.540    1.060   20.590

rect   poly            0.590   20.290    1.400   20.590
pcont                    $l2   20.440
rect   m1              0.915   20.310    1.275   20.765
line                   1.170   20.620

row    pdiff pdiffc   20.920   21.920   20.590   22.100
pair   m1              0.235   19.840    0.515   21.890
via1                [lindex $track_bl 0]   20.520
via1                $track_blb   20.520
lane                     $l2   20.950   22.300

rect   m1             -0.105   22.250 [expr {$width + 0.105}]   22.580
rect   nsubdiff        0.550   22.250    1.530   22.580
cont   nsubdiffcont    0.700   22.415
cont   nsubdiffcont    1.380   22.415
stack                    $l2   22.415    0.310    1.270
via3                $track_a   22.415

# ------------------------------------------------------------------ tracks
set height 23.30
foreach x [concat $track_bl $track_blb $track_shield] {
    rect m2 [expr {$x - $half}] 0 [expr {$x + $half}] $height
}

# ------------------------------------------------------------------ ports
mark BL   m2 0.36 0.10 0.46 0.20
mark BLB  m2 1.53 0.10 1.63 0.20
mark D    m2 0.945 0.05 1.045 0.15
mark CLK  m3 1.40 0.66 1.50 0.76
mark CKB  m3 1.40 12.43 1.50 12.53
mark WEN  m3 1.40 12.85 1.50 12.95
mark WENB m3 1.40 13.35 1.50 13.45
mark WDE  m3 1.40 19.33 1.50 19.43
mark PCL  m3 1.40 20.57 1.50 20.67
mark VDD  m1 1.60 22.36 1.70 22.46
mark VSS  m2 -0.05 11.0 0.05 11.1

save gwarm_colio
select top cell
gds write gwarm_colio.gds
puts "gwarm_colio: [format %.3f $width] um by [format %.3f $height] um"
quit -noprompt
