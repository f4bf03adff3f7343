GWARM read static noise margin
* ------------------------------------------------------------------------------
* snm.sp  bitcell butterfly curves under read bias
* ------------------------------------------------------------------------------
* The corner models, .temp and .param vdd come from the sign-off header, and
* a .param vdd in this deck would override the header's value.

.include build/xschem/gwarm_bitcell.spice

* ------------------------------------------------------------------ read bias
Vdd   vdd 0 {vdd}
Vwl   wl  0 {vdd}
Vbl   bl  0 {vdd}
Vblb  blb 0 {vdd}

x1 wl bl blb vdd 0 gwarm_bitcell

* ------------------------------------------------------------------ node forcing
* One instance carries both curves, and the sweeps run without reset or
* alterparam, which can draw the mismatch again. Each storage node is forced
* through its own resistor, 1e-3 ohm when driven and 1e12 ohm when released.
Vforceqb  forceqb 0 0
Rforceqb  forceqb x1.qb 1e12
Vforceq   forceq  0 0
Rforceq   forceq  x1.q  1e12

.csparam vsupply = {vdd}

.control
set vstop = "$&vsupply"

* columns: sweep, forced node, free node
unset wr_vecnames
set wr_singlescale

* left half, Q against forced QB
alter rforceqb 1e-3
alter rforceq  1e12
dc vforceqb 0 $vstop 1e-3
wrdata snm_left.dat v(x1.qb) v(x1.q)

* right half, QB against forced Q
alter rforceqb 1e12
alter rforceq  1e-3
dc vforceq 0 $vstop 1e-3
wrdata snm_right.dat v(x1.q) v(x1.qb)
.endc

.end
