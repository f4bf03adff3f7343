# ------------------------------------------------------------------------------
# gwarm_sense.tcl  Magic layout of the sense amplifier
# ------------------------------------------------------------------------------
# Run by make layout from the repository root. It writes gwarm_sense.gds and
# the .mag view into build/layout/.
#
# The cell is one column wide and is drawn as an even column, with the column
# I/O cell abutting its top edge. Odd columns place it mirrored, so the
# shields and the well ties on the edges of two neighbours overlap exactly.
#
# Every device row spans the five Metal1 lanes of the grid below. The devices
# on SL and SLB are drawn in mirror pairs about the column centre: the
# isolation and latch pairs, the tail in two fingers, the resolve detectors
# and the SL and SLB ends of the set and reset gates. Metal2 belongs to the
# bit lines and shields except for the channel in the middle, where every
# drop from Metal3 lands. Nets that would cross another lane climb on four
# Metal4 tracks, SAE among them. Below the isolation devices the bit lines
# end, and their tracks carry SY and the supply riser. Metal5 and above stay
# free.

source [file normalize layout/tracks.tcl]
source [file normalize layout/column.tcl]

set out [file normalize build/layout]
file mkdir $out
cd $out
file delete -force gwarm_sense.mag gwarm_sense.gds

set width $column_pitch
set half  [expr {$track_width / 2}]

# ------------------------------------------------------------------ grid, um
set lane {0.315 0.655 0.995 1.335 1.675}
lassign $lane l0 l1 l2 l3 l4

set channel_left  [expr {$track_bl + $half + 0.21}]
set channel_right [expr {$track_blb - $half - 0.21}]

# Metal4 tracks
set track_a 0.410
set track_b 0.820
set track_c 1.230
set track_d 1.640

# ------------------------------------------------------------------ drawing
# Shapes are collected top down from y = 0 at the top edge and painted once
# the height is known. A section drawn after dy is set stands that much
# lower, to make room for a row above it.
set shapes {}
set labels {}

set dy 0
proc rect {layer x0 y0 x1 y1} {
    lappend ::shapes [list $layer $x0 [expr {$y0 + $::dy}] $x1 [expr {$y1 + $::dy}]]
}

proc mark {text layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    lappend ::labels [list $text $layer $x0 [expr {$y0 + $::dy}] $x1 [expr {$y1 + $::dy}]]
}

# A column of contacts down a source or drain of width w, from y0 to y1
proc contacts {type x y0 y1} {
    set w [expr {$y1 - $y0}]
    set n [expr {max(1, int(($w - 0.14 + 0.18) / 0.34 + 1e-6))}]
    set first [expr {($y0 + $y1) / 2 - ($n - 1) * 0.17}]
    for {set i 0} {$i < $n} {incr i} {
        cont $type $x [expr {$first + $i * 0.34}]
    }
    set last [expr {$first + ($n - 1) * 0.34}]
    rect m1 [expr {$x - 0.08}] [expr {$first - 0.13}] [expr {$x + 0.08}] [expr {$last + 0.13}]
}

proc hline {y x0 x1} {
    rect m1 $x0 [expr {$y - 0.08}] $x1 [expr {$y + 0.08}]
}

proc gate {x length y0 y1} {
    set h [expr {$length / 2}]
    rect poly [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
}

# Metal3 line across the pitch, dropped to Metal1 at x
proc line {x y} {
    global width
    stack $x $y 0 $width
    rect m3 0 [expr {$y - 0.1}] $width [expr {$y + 0.1}]
}

# Ground line: a Metal3 line dropped at x and tied to both shields
proc ground {x y} {
    global width
    stack $x $y -0.1 [expr {$width + 0.1}]
    foreach edge [list 0 $width] {
        rect m3contact [expr {$edge - 0.1}] [expr {$y - 0.1}] [expr {$edge + 0.1}] [expr {$y + 0.1}]
    }
}

# Supply line: a Metal3 line dropped at x and lifted to the supply riser on
# the BLB track, which is free below the isolation devices
proc supply {x y} {
    global width track_blb
    stack $x $y -0.1 [expr {$width + 0.1}]
    via2 $track_blb $y
}

# Metal2 to Metal3; the Metal2 around it comes from the riser
proc via2 {x y} {
    rect m3        [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect m3contact [expr {$x - 0.1}] [expr {$y - 0.1}]   [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal3 to Metal4 at a track; the Metal4 around it comes from the track
proc via3 {x y} {
    rect m3   [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}]   [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# A wider Metal1 pad under a via that would otherwise stand alone
proc widen {x y} {
    rect m1 [expr {$x - 0.175}] [expr {$y - 0.145}] [expr {$x + 0.175}] [expr {$y + 0.145}]
}

proc riser {layer x y0 y1} {
    rect $layer [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
}

# NWell tie centred on each edge, shared with the neighbour
proc ntie {y} {
    global width
    foreach edge [list 0 $width] {
        rect nsubdiff [expr {$edge - 0.205}] [expr {$y - 0.15}] [expr {$edge + 0.205}] [expr {$y + 0.15}]
        cont nsubdiffcont $edge $y
    }
}


# ==============================================================================
# ------------------------------------------------------------------ isolation
# PS1 and PS2 join BL and BLB to SL and SLB. Their gates are joined by a bar
# under the ISOG drop, and the SL and SLB ends run on as diffusion into the
# latch PMOS below, so the two sense nodes need no contact here.
rect   nwell          -0.450   -2.960    2.440    0.000
ntie                          -0.500
pair   pdiff           0.145   -1.600    0.845   -1.000
cont   pdiffc          0.695   -1.300
cont   pdiffc          1.295   -1.300
pair   m1              0.300   -1.445    0.775   -1.155
via1              $track_bl   -1.300
via1              $track_blb  -1.300
pair   poly            0.375   -1.780    0.505   -0.800
rect   poly            0.375   -0.930    1.615   -0.800
pcont                    $l2   -0.780
line                     $l2   -0.780
widen                    $l2   -0.780
pair   pdiff           0.145   -2.150    0.305   -1.600

# ------------------------------------------------------------------ latch
# PL1 and PL2 share VDD in the middle, NL1 and NL2 share TAIL. The gates run
# from one row to the other; SL crosses to the right gate above SLB's cross
# to the left one, both on Metal1 and of the same length.
set pl_top -2.150
set pl_bot -2.650
rect   pdiff           0.145  $pl_bot    1.845  $pl_top
foreach x [list $l0 $l2 $l4] { contacts pdiffc $x $pl_bot $pl_top }
pair   poly            0.555   -1.970    0.755   -4.760
rect   m1             -0.105   -2.090    2.095   -1.930
lane                     $l2   -2.530   -1.930
supply                   $l2   -2.010
pair   m1             -0.080   -2.090    0.080   -0.500

pcont                    $l3   -2.870
hline                  -2.870   0.235    1.415
pcont                    $l1   -3.310
hline                  -3.310   0.575    1.755

set nl_top -3.580
set nl_bot -4.580
rect   ndiff           0.165  $nl_bot    1.825  $nl_top
foreach x [list $l0 $l2 $l4] { contacts ndiffc $x $nl_bot $nl_top }

# NT in two fingers below, TAIL on the middle lane and ground on both shields.
# SL and SLB step over its gates and back, clear of the SAE drop.
rect   ndiff           0.165   -5.375    1.825   -5.125
foreach x [list $l0 $l2 $l4] {
    rect ndiff [expr {$x - 0.15}] -5.400 [expr {$x + 0.15}] -5.100
    cont ndiffc $x -5.250
}
pair   poly            0.590   -4.945    0.720   -5.755
rect   poly            0.590   -5.755    1.400   -5.625
pcont                    $l2   -5.905
lane                     $l2   -5.250   -4.540
pair   m1             -0.105   -5.395    0.395   -5.105
via1                   0.000   -5.250
via1                  $width   -5.250
pair   m1              0.235   -4.880    0.735   -4.720
pair   m1              0.575   -5.800    0.735   -4.720
pair   m1              0.235   -5.800    0.735   -5.640
lane                     $l0   -4.800   -2.270
lane                     $l4   -4.800   -2.270
lane                     $l0   -6.580   -5.720
lane                     $l4   -6.580   -5.720
lane                     $l2   -6.085   -5.700
line                     $l2   -6.085
via3                $track_a   -6.085

# ------------------------------------------------------------------ SL and SLB gates
# One gate line on lane 1 takes SL and one on lane 3 takes SLB through NS3
# and NR3, the detectors NK1/PK1 and NK2/PK2, and PS5 and PR3, all drawn as
# mirror pairs on a shared ground or supply in the middle. These rows stand
# 0.2 um lower than drawn, below the SAE drop.
set dy -0.200
pcont                    $l1   -6.300
pcont                    $l3   -6.300
hline                  -6.300   0.235    0.735
hline                  -6.300   1.255    1.755
pair   poly            0.590   -6.300    0.720   -8.350

# NS3 and NR3, SY lifted to the BL track and RY to Metal4 on track c
rect   ndiff           0.165   -7.120    1.825   -6.520
foreach x [list $l0 $l2 $l4] { contacts ndiffc $x -7.120 -6.520 }
ground                   $l2   -6.820
widen                    $l2   -6.820
lane                     $l0   -7.430   -6.690
hline                  -7.350   0.235    0.925
stack                  0.820   -7.350    0.310    1.270
via2               $track_bl   -7.350
lane                     $l4   -7.930   -6.690
hline                  -7.850   1.065    1.755
stack                  1.170   -7.850    0.720    1.330
via3                $track_c   -7.850


# substrate tie, shared with the ground of NK1 and NK2 below
rect   psubdiff        0.820   -8.470    1.170   -7.600
cont   psubdiffcont      $l2   -8.320
ground                   $l2   -8.350

# The rows from here down stand another 0.75 um lower, below the tie.
set dy -0.950

# NK1 and NK2, SLN and SLBN lifted to Metal4 on the outer tracks a and d, apart
pair   poly            0.590   -7.600    0.720  -11.200
pair   poly            0.530  -10.150    0.780   -9.190
rect   ndiff           0.165   -8.550    1.825   -8.150
foreach x [list $l0 $l2 $l4] { contacts ndiffc $x -8.550 -8.150 }
lane                     $l2   -8.350   -7.600
lane                     $l0   -9.690   -8.220
hline                  -8.850   0.235    0.925
stack                  0.820   -8.850    0.310    0.920
via3                $track_b   -8.850
lane                     $l4   -9.690   -8.220
hline                  -9.350   1.065    1.755
stack                  1.170   -9.350    1.070    1.740
via3                $track_d   -9.350

# PK1 and PK2, and PS5 and PR3, with the supply line and the well ties between
rect   nwell          -0.450  -11.330    2.440   -8.900
rect   pdiff           0.165   -9.970    1.825   -9.370
foreach x [list $l0 $l2 $l4] { cont pdiffc $x -9.810 }
rect   m1             -0.105  -10.425    2.095  -10.265
ntie                         -10.345
supply                   $l2  -10.345
lane                     $l2  -10.740   -9.700
rect   pdiff           0.165  -11.020    1.825  -10.720
foreach x [list $l0 $l2 $l4] { contacts pdiffc $x -11.020 -10.720 }

# ------------------------------------------------------------------ set and reset
# SETB runs down lane 0 and RSTB down lane 4 from PS5 and PR3. The upper
# pull-down pairs span three lanes each, so that the other's lane passes.
# NS1 and NS2: SETB on lane 0, SY on lane 3, SLBN dropped above
pcont                  1.050  -11.550
stack                  1.050  -11.550   0.950    1.740
widen                  1.050  -11.550
via3                $track_d  -11.550
lane                     $l0  -14.450  -10.940
lane                     $l4  -14.450  -10.940
rect   ndiff           0.150  -12.250    0.700  -11.800
rect   ndiff           0.700  -12.400    1.485  -11.800
contacts ndiffc        0.300  -12.250  -11.800
contacts ndiffc          $l3  -12.400  -11.800
gate                   0.565    0.130  -11.620  -12.760
gate                     $l2    0.130  -11.550  -12.580
stack                  1.170  -12.100    0.310    1.270
via2               $track_bl  -12.100

# SAE from its riser to NS1 and, over a bar, to NR1
pcont                    $l1  -12.910
rect   poly            0.500  -13.060    0.505  -12.760
rect   poly            0.500  -12.975    1.490  -12.845
stack                  0.820  -12.910    0.310    1.270
via3                $track_a  -12.910

# NR1 and NR2: RY on lane 1, RSTB on lane 4, SLN dropped below
rect   ndiff           0.505  -14.050    1.290  -13.450
rect   ndiff           1.290  -13.900    1.840  -13.450
contacts ndiffc          $l1  -14.050  -13.450
contacts ndiffc        1.690  -13.900  -13.450
gate                     $l2    0.130  -13.270  -14.260
gate                   1.425    0.130  -12.845  -14.080
stack                  0.820  -13.750    0.720    1.330
via3                $track_c  -13.750
pcont                    $l2  -14.410
stack                    $l2  -14.410   0.310    1.100
widen                    $l2  -14.410
via3                $track_b  -14.410

# PS3 and PR1 stand right below, so that the NR1 gate carries SAE on into
# PR1 and a bar takes it to PS3. PS4 and PR2 follow on the same supply, with
# SLBN and SLN dropped below them. Written in the cell's own depth.
set dy 0
rect   nwell          -0.450  -20.110    2.440  -15.350
lane                     $l0  -19.030  -15.350
lane                     $l4  -18.530  -15.350
gate                   1.425    0.130  -15.030  -16.480
gate                     $l1    0.130  -15.690  -16.480
rect   poly            0.590  -16.480    1.490  -16.350
rect   pdiff           0.165  -16.170    1.840  -15.870
foreach x [list $l0 $l2 1.690] { contacts pdiffc $x -16.170 -15.870 }
lane                     $l2  -17.120  -15.890
supply                 1.170  -16.505
rect   pdiff           0.165  -17.140    1.825  -16.840
foreach x [list $l0 $l2 $l4] { contacts pdiffc $x -17.140 -16.840 }
gate                     $l1    0.130  -16.660  -17.450
gate                     $l3    0.130  -16.660  -17.950
pcont                    $l1  -17.450
stack                  0.820  -17.450    0.720    1.740
via3                $track_d  -17.450
pcont                    $l3  -17.950
stack                  1.170  -17.950    0.310    1.270
via3                $track_b  -17.950
set dy -1.300

# ------------------------------------------------------------------ output latch
# RSTB leaves its lane for track c and SETB turns into the PO1 and NO1 gate.
# The supply drop also ties the well at the right edge.
hline                 -17.150   1.065    1.755
stack                  1.170  -17.150    0.720    1.330
via3                $track_c  -17.150
hline                 -17.650   0.235    0.735
pcont                    $l1  -17.650
supply                 1.170  -17.650
lane                     $l2  -18.200  -17.505
hline                 -17.650   1.065    2.070
rect   nsubdiff        1.785  -17.650    2.195  -17.350
cont   nsubdiffcont    1.990  -17.500

# PO1 and PO2 from VDD in the middle to QI at both ends. PO2 is narrow, so
# its gate stands off the lane and the diffusion widens at its drain.
rect   pdiff           0.165  -18.500    1.145  -17.900
rect   pdiff           1.145  -18.275    1.835  -18.125
rect   pdiff           1.535  -18.350    1.835  -18.050
contacts pdiffc          $l0  -18.500  -17.900
contacts pdiffc          $l2  -18.500  -17.900
cont   pdiffc          1.685  -18.200
rect   poly            0.530  -18.680    0.780  -17.650
rect   poly            0.590  -19.630    0.720  -18.680
rect   poly            1.215  -18.455    1.465  -17.945
rect   poly            1.275  -19.950    1.405  -18.455

# QI joined below and lifted to track d
hline                 -18.700   0.235    1.765
lane                   1.685  -18.700  -18.070
lane                     $l0  -19.170  -18.070
stack                  0.820  -18.700    0.720    1.740
via3                $track_d  -18.700

# NO1 and NO2 from QI to ground
rect   ndiff           0.165  -19.450    1.825  -19.150
cont   ndiffc            $l0  -19.300
cont   ndiffc            $l4  -19.300
hline                 -19.300   1.065    1.755
ground                 1.170  -19.300

# QIB to the PO2 and NO2 gate and to track a, away from RSTB on track c,
# and RSTB dropped to NO4
pcont                  1.335  -19.800
hline                 -19.800   0.235    1.415
stack                  1.170  -19.800    0.310    1.270
via3                $track_a  -19.800
pcont                    $l2  -20.310
stack                    $l2  -20.310   0.720    1.330
widen                    $l2  -20.310
via3                $track_c  -20.310

# NO3, NO4 and NO5 in series from QIB to ground
rect   ndiff           0.150  -21.300    0.700  -20.850
rect   ndiff           0.700  -21.450    1.825  -20.850
contacts ndiffc        0.300  -21.300  -20.850
contacts ndiffc          $l4  -21.450  -20.850
rect   poly            0.500  -21.600    0.630  -20.670
rect   poly            0.500  -22.690    0.720  -21.600
gate                     $l2    0.130  -20.310  -21.630
rect   poly            1.270  -22.690    1.400  -20.670
hline                 -21.150   1.065    1.755
ground                 1.170  -21.150
lane                     $l0  -22.950  -19.800

# QI from track d and RST_N from its line to the shared gates
pcont                    $l1  -21.960
stack                  0.820  -21.960    0.720    1.740
via3                $track_d  -21.960
pcont                    $l3  -22.460
line                   1.170  -22.460

# PO5 and PO4 from VDD in the middle to QIB at both ends, narrow like PO2
rect   nwell          -0.450  -26.910    2.440  -21.760
rect   pdiff           0.155  -23.025    1.835  -22.875
foreach x {0.305 0.995 1.685} {
    rect pdiff [expr {$x - 0.15}] -23.100 [expr {$x + 0.15}] -22.800
    cont pdiffc $x -22.950
}
rect   poly            0.525  -23.205    0.775  -22.690
rect   poly            1.215  -23.205    1.465  -22.610

# PO3 from VDD to QIB. Its VDD comes from the middle of PO5 and PO4 and ties
# the well at the left edge on the way; its QIB comes from their right end.
lane                     $l2  -23.340  -22.950
hline                 -23.340  -0.080    1.075
supply                 0.820  -23.340
rect   nsubdiff       -0.205  -23.650   0.205  -23.350
cont   nsubdiffcont    0.000  -23.500
lane                   1.685  -23.340  -22.950
hline                 -23.340   1.255    1.765
rect   pdiff           0.505  -24.400    1.485  -23.600
contacts pdiffc          $l1  -24.400  -23.600
contacts pdiffc          $l3  -24.400  -23.600
gate                     $l2    0.200  -23.420  -24.650
lane                     $l1  -24.300  -23.340
lane                     $l3  -25.160  -23.340
pcont                    $l2  -24.650
stack                  0.820  -24.650    0.720    1.330
via3                $track_c  -24.650
pcont                    $l3  -25.160
stack                  1.170  -25.160    0.310    1.270
via3                $track_a  -25.160

# ------------------------------------------------------------------ output buffer
# PQ2 and NQ2 as single devices on lanes 0 to 2, since two narrow fingers
# leak more than one wide device. Their gate takes QIB over a bar from lane 3.
rect   pdiff           0.165  -26.600    1.145  -25.400
contacts pdiffc          $l0  -26.600  -25.400
contacts pdiffc          $l2  -26.600  -25.400
rect   poly            0.565  -26.780    0.745  -25.220
rect   poly            0.590  -28.000    0.720  -26.780
rect   poly            1.270  -28.000    1.400  -25.160
rect   poly            0.590  -28.130    1.400  -28.000
supply                   $l2  -26.000
rect   ndiff           0.165  -27.820    1.145  -27.220
contacts ndiffc          $l0  -27.820  -27.220
contacts ndiffc          $l2  -27.820  -27.220
ground                   $l2  -27.520
widen                    $l2  -27.520

# substrate tie beside NQ2, within reach of the bottom rows
rect   psubdiff        1.470  -27.950    1.830  -27.250
cont   psubdiffcont    1.650  -27.600
rect   m1              1.170  -27.600    1.730  -27.440
lane                     $l0  -28.250  -25.400
hline                 -28.250   0.235    1.075
via1                     $l2  -28.250
set bottom -28.500
rect   m2       $channel_left  $bottom $channel_right  -28.105
mark   Q         m2     0.945  [expr {$bottom + 0.05}] 1.045 [expr {$bottom + 0.15}]
mark   RST_N     m3     1.400  -22.510    1.500  -22.410

# ------------------------------------------------------------------ risers
# Written in the cell's own depth, with the rows' offset added by hand. SAE
# takes the outer track a, so that only one Metal4 line runs beside it, and
# keeps off the BL track, where the shield beside it added 3.6 fF. A short
# stub on the BL track matches the supply riser beside SLB in the latch.
set dy 0
riser  m4           $track_a  -14.005   -5.940
riser  m4           $track_c  -14.845   -7.905
riser  m4           $track_b  -18.095   -9.655
riser  m4           $track_d  -17.595  -10.155
riser  m4           $track_c  -26.095  -18.305
riser  m4           $track_d  -23.405  -19.855
riser  m4           $track_a  -26.605  -20.955
riser  m2          $track_bl   -5.700   -1.810
riser  m2          $track_bl  -13.195   -7.405
riser  m2         $track_blb  -27.445   -1.810
via2               $track_bl   -2.010

# ------------------------------------------------------------------ tracks
set height [expr {1.300 - $bottom}]
foreach x $track_shield {
    rect m2 [expr {$x - $half}] [expr {-$height}] [expr {$x + $half}] 0
}
foreach x [list $track_bl $track_blb] {
    rect m2 [expr {$x - $half}] -1.600 [expr {$x + $half}] 0
}

# ------------------------------------------------------------------ ports
mark   BL        m2     0.360   -0.200    0.460   -0.100
mark   BLB       m2     1.530   -0.200    1.630   -0.100
mark   ISOG      m3     1.400   -0.830    1.500   -0.730
mark   VDD       m3     1.400   -2.060    1.500   -1.960
mark   VSS       m3     1.400   -7.070    1.500   -6.970
mark   SAE       m3     1.400   -6.135    1.500   -6.035

# ==============================================================================
load gwarm_sense -silent
set order {nwell pdiff ndiff psubdiff nsubdiff poly pdiffc ndiffc psubdiffcont
    nsubdiffcont pcontact m1 m2contact m2 m3contact m3 via3 m4}
foreach layer $order {
    foreach shape $shapes {
        lassign $shape type x0 y0 x1 y1
        if {$type ne $layer} { continue }
        box [um $x0] [um [expr {$y0 + $height}]] [um $x1] [um [expr {$y1 + $height}]]
        paint $type
    }
}
foreach entry $labels {
    lassign $entry text layer x0 y0 x1 y1
    box [um $x0] [um [expr {$y0 + $height}]] [um $x1] [um [expr {$y1 + $height}]]
    label $text c $layer
}

save gwarm_sense
select top cell
gds write gwarm_sense.gds
puts "gwarm_sense: [format %.3f $width] um by [format %.3f $height] um"
quit -noprompt
