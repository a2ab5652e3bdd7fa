inswing pa: whole chain into the board network, 0 dBm carrier at 915 MHz

.include $ROOT/benches/board.inc

.param freq=915e6
.param turn_on=1.0
.csparam freq={freq}
.csparam turn_on={turn_on}
.csparam core_supply={vdd}
.csparam driver_supply={vdrv}
.csparam drain_supply={vdrain}

* board supplies
Vvdd vdd_board 0 {vdd}

.include $ROOT/benches/carrier.inc

* enables through kit buffers, raised at 1 ns
Venable enable_source 0 pwl(0 0 1n 0 1.2n {vdd})
.include $ROOT/benches/enables.inc

* reltol at twice ngspice's default takes a third fewer Newton iterations on the switching
* edges. At tt it moved no judged figure by more than 0.01 dB, 0.01 point of on-time or 3 mV.
.options reltol=2e-3

.control
set num_threads=1
save out drain vss vdrv xpa.gate i(Vvdd) i(Vvdrv) i(Vvdrain) xpa.xdriver.expired
tran 4p 120n 80n 20p

* last 20 whole cycles
let stop = 120e-9
let start = stop - 20/freq
let omega = 2*pi*freq

* fundamental into the load
let in_phase = v(out)*cos(omega*time)
let quadrature = v(out)*sin(omega*time)
meas tran out_cos integ in_phase from=$&start to=$&stop
meas tran out_sin integ quadrature from=$&start to=$&stop
let amplitude = 2*sqrt(out_cos^2 + out_sin^2)/(stop - start)
let pout_w = amplitude^2/(2*50)

* supply power
meas tran idd avg i(Vvdd) from=$&start to=$&stop
meas tran idrv avg i(Vvdrv) from=$&start to=$&stop
meas tran idrain avg i(Vvdrain) from=$&start to=$&stop
let core_w = -idd*core_supply
let driver_w = -idrv*driver_supply
let drain_w = -idrain*drain_supply
let supply_w = core_w + driver_w + drain_w

* switch waveforms
let vds = v(drain) - v(vss)
let vgs = v(xpa.gate) - v(vss)
meas tran vds_peak_v max vds from=$&start to=$&stop
* on-time from the interpolated crossings of the turn-on level, over 19 whole cycles from start
* (a time average of vgs > turn_on would move with the step size by up to half a step an edge)
let high_time = 0
let k = 1
repeat 19
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when vgs=$&turn_on rise=$&k td=$&start
  meas tran t_fall when vgs=$&turn_on fall=1 td=$&t_rise
  let high_time = high_time + t_fall - t_rise
  let k = k + 1
end
let on_share = high_time*freq/19
meas tran vds_close find vds when vgs=$&turn_on rise=last
let slope = deriv(vds)
meas tran slope_close find slope when vgs=$&turn_on rise=last
let vdrv_chip = v(vdrv) - v(vss)
meas tran vdrv_top max vdrv_chip from=$&start to=$&stop
meas tran vdrv_bottom min vdrv_chip from=$&start to=$&stop
* the on-time limit's output: a pulse that the limit ends takes it to vdrv
meas tran limit_v max xpa.xdriver.expired from=$&start to=$&stop

* figures
let pout_dbm = 10*log10(pout_w*1e3)
let drain_eff_pct = 100*pout_w/drain_w
let pae_pct = 100*(pout_w - 1e-3)/supply_w
let supply_mw = supply_w*1e3
let drain_mw = drain_w*1e3
let driver_mw = driver_w*1e3
let core_mw = core_w*1e3
let on_time_pct = 100*on_share
let close_ratio = vds_close/drain_supply
let close_slope = slope_close/(omega*drain_supply)
let vdrv_ripple_mv = 1e3*(vdrv_top - vdrv_bottom)
echo "pout_dbm = $&pout_dbm"
echo "drain_eff_pct = $&drain_eff_pct"
echo "pae_pct = $&pae_pct"
echo "supply_mw = $&supply_mw"
echo "drain_mw = $&drain_mw"
echo "driver_mw = $&driver_mw"
echo "core_mw = $&core_mw"
echo "vds_peak_v = $&vds_peak_v"
echo "on_time_pct = $&on_time_pct"
echo "close_ratio = $&close_ratio"
echo "close_slope = $&close_slope"
echo "vdrv_ripple_mv = $&vdrv_ripple_mv"
echo "limit_v = $&limit_v"
.endc

.end
