# ------------------------------------------------------------------------------
# column.tcl  drawing procedures shared by the column cells
# ------------------------------------------------------------------------------
# Sourced after layout/tracks.tcl. Each script defines its own rect, which
# these procedures paint through, and the channel_left, channel_right and
# width that they read.

# ------------------------------------------------------------------ drawing
proc um {value} {
    return [format "%.3fum" $value]
}

# A rectangle and its mirror image about the column centre
proc pair {layer x0 y0 x1 y1} {
    global width
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [expr {$width - $x1}] $y0 [expr {$width - $x0}] $y1
}

# Diffusion or tap contact with its Metal1 cover
proc cont {type x y} {
    rect $type [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect m1    [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
}

proc pcont {x y} {
    rect poly     [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pcontact [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect m1       [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
}

proc lane {x y0 y1} {
    rect m1 [expr {$x - 0.08}] $y0 [expr {$x + 0.08}] $y1
}

# The Metal2 around it comes from the track or pad that it lands on.
proc via1 {x y} {
    rect m1        [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    rect m2contact [expr {$x - 0.1}]   [expr {$y - 0.1}]   [expr {$x + 0.1}]   [expr {$y + 0.1}]
}

# Drop from Metal3 to Metal1 in the channel: via1 and via2 stacked at x, a
# Metal2 pad across the channel, and a Metal3 pad from m3x0 to m3x1.
proc stack {x y m3x0 m3x1} {
    global channel_left channel_right
    via1 $x $y
    rect m2 $channel_left [expr {$y - 0.145}] $channel_right [expr {$y + 0.145}]
    rect m3 $m3x0 [expr {$y - 0.145}] $m3x1 [expr {$y + 0.145}]
    rect m3contact [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
