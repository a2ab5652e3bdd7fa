inswing core: last stage, switch and shunt alone into the board network at 915 MHz

.include $ROOT/benches/core_drive.inc

.param turn_on=1.0
.csparam freq={freq}
.csparam turn_on={turn_on}
.csparam driver_supply={vdrv}
.csparam drain_supply={vdrain}

* core supply
Vvdd vdd_board 0 {vdd}

Xcore driven driven gate drain vdrv vss inswing_core

.control
set num_threads=1
save out drain vss gate i(Vvdrv) i(Vvdrain)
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
meas tran idrv avg i(Vvdrv) from=$&start to=$&stop
meas tran idrain avg i(Vvdrain) from=$&start to=$&stop
let driver_w = -idrv*driver_supply
let drain_w = -idrain*drain_supply

* switch gate and drain
let vds = v(drain) - v(vss)
let vgs = v(gate) - v(vss)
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
meas tran gate_top max vgs from=$&start to=$&stop
let low_level = 0.1*gate_top
let high_level = 0.9*gate_top
meas tran rise_start when vgs=$&low_level rise=1 td=$&start
meas tran rise_end when vgs=$&high_level rise=1 td=$&rise_start
meas tran fall_start when vgs=$&high_level fall=1 td=$&rise_end
meas tran fall_end when vgs=$&low_level fall=1 td=$&fall_start

* figures
let pout_dbm = 10*log10(pout_w*1e3)
let drain_eff_pct = 100*pout_w/drain_w
let drain_mw = drain_w*1e3
let driver_mw = driver_w*1e3
let on_time_pct = 100*on_share
let gate_rise_ps = 1e12*(rise_end - rise_start)
let gate_fall_ps = 1e12*(fall_end - fall_start)
echo "pout_dbm = $&pout_dbm"
echo "drain_eff_pct = $&drain_eff_pct"
echo "drain_mw = $&drain_mw"
echo "driver_mw = $&driver_mw"
echo "vds_peak_v = $&vds_peak_v"
echo "on_time_pct = $&on_time_pct"
echo "gate_rise_ps = $&gate_rise_ps"
echo "gate_fall_ps = $&gate_fall_ps"
.endc

.end
