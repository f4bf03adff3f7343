# ------------------------------------------------------------------------------
# tracks.tcl  column pitch and vertical Metal2 tracks
# ------------------------------------------------------------------------------
# Sourced by the layout scripts of the array and of the column cells, so that
# the cells of one column abut. Positions are in um from the column's left
# edge as drawn for an even column. Odd columns are mirrored about their
# centre, so neighbouring columns face BL to BL or BLB to BLB.

set column_pitch  1.990
set track_width   0.200

# ------------------------------------------------------------------ centres
set track_bl      0.410
set track_blb     1.580

# A grounded shield lies on every column edge, so that a driven bit line
# never runs beside a floating one of the next column. Each shield is
# centred on the edge and shared by the two columns.
set track_shield  {0.000 1.990}
