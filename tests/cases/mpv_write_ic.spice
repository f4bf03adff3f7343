* ------------------------------------------------------------------------------
* mpv_write_ic.spice  starting state of the critical cell
* ------------------------------------------------------------------------------
* Q starts high, so the write of 0 makes QB the rising node
.ic v(xarray.xcell_15_15.q)={vdd} v(xarray.xcell_15_15.qb)=0
