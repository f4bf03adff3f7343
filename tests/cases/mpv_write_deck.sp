one-cell write under the write bench protocol
* ------------------------------------------------------------------------------
* mpv_write_deck.sp  one-cell write following the write bench protocol
* ------------------------------------------------------------------------------
.include mpv_array_one.spice
.include mpv_bitcell.spice

* data pattern, not the worst one
.param data_cell = 1
.param data_rest = 0

* The BL drive weakens when the other columns write 1 against a 0, so that
* this pattern has the least margin of the four.
.param rdrive = {1k + 2k*(1-data_cell)*data_rest}

.csparam supply={vdd}
.csparam pattern_cell={data_cell}
.csparam pattern_rest={data_rest}

* ---------------------------------------------------------------- supply and drive
vsupply  vcc   0     {vdd}
vwl      wl_s  0     pwl(0 0 100p 0 150p {vdd} 300p {vdd} 350p 0)
rwl      wl_s  wl    1k
vbl      bl_s  0     pwl(0 {vdd} 50p {vdd} 100p {vdd*data_cell})
rbl      bl_s  bl    {rdrive}
vblb     blb_s 0     pwl(0 {vdd} 50p {vdd} 100p {vdd*(1-data_cell)})
rblb     blb_s blb   1k

xarray wl bl blb vcc 0 gwarm_array

.include mpv_write_ic.spice

.control
echo "pattern_data_cell = $&pattern_cell"
echo "pattern_data_rest = $&pattern_rest"
tran 1p 1000p

let v_half = 0.5*supply
let v_70 = 0.7*supply
meas tran t_wl_rise when v(wl)=$&v_half rise=1
meas tran t_wl_fall when v(wl)=$&v_half fall=1
let t_end = time[length(time)-1]
let pulse = (t_wl_fall - t_wl_rise)*1e12

if pattern_cell eq 1
  let rising = v(xarray.xcell_15_15.q)
else
  let rising = v(xarray.xcell_15_15.qb)
end
let rising_end = rising[length(time)-1]

if rising_end > v_70
  meas tran t_rise when rising=$&v_70 rise=1
  let margin = (t_wl_fall - t_rise)*1e12
  let flip = 1
else
  let margin = (t_wl_fall - t_end)*1e12
  let flip = 0
end

echo "wm_ps = $&margin"
echo "flipped = $&flip"
echo "wl_pulse_ps = $&pulse"
.endc
.end
