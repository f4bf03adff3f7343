* ------------------------------------------------------------------------------
* mpv_write_ic.spice  starting state of the critical cell
* ------------------------------------------------------------------------------
* the cell starts opposite to data_cell, so the write flips it
.ic v(xarray.xcell_15_15.q)={vdd*(1-data_cell)} v(xarray.xcell_15_15.qb)={vdd*data_cell}
