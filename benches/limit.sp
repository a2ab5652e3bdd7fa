inswing limit: the on-time limit alone ends a stuck carrier's pulse at 860 MHz

.param freq=860e6
.param edge=150p
* 60 whole cycles for the loop to settle, then the carrier stays high from the next rising edge on
.param t_edge={2n+60/freq}
.param t_stop={t_edge+0.25/freq}
.param t_end={t_edge+5n}
.csparam freq={freq}
.csparam t_edge={t_edge}
.csparam t_stop={t_stop}
.csparam t_end={t_end}
.csparam driver_supply={vdrv}

* board supplies, network, enables, and the driver, clamp and core
Vvdd vdd_board 0 {vdd}
.include $ROOT/benches/driver_board.inc

* carrier at the driver input through about the level shifter's output resistance
Vpulse carrier_pulse 0 pulse(0 {vdrv} 2n {edge} {edge} {0.5/freq-edge} {1/freq})
Vhigh carrier_high 0 {vdrv}
Bcarrier carrier_source 0 V = v(carrier_pulse)*(time < t_stop) + v(carrier_high)*(time >= t_stop)
Rcarrier carrier_source carrier 300
Cw_carrier carrier vss 15f

* The timer's output is held at vdrv through 20 ohm from 0.1 cycle before the stuck edge, so the
* limit alone ends that pulse. Before then the timer ends every pulse as in operation.
Vtimer_window timer_window 0 pwl(0 0 {t_edge-0.1/freq} 0 {t_edge-0.1/freq+10p} 1)
Btimer_held xdriver.timer_live vss I = v(timer_window)*(v(xdriver.timer_live) - v(vdrv))/20

.control
set num_threads=1
save gate drain vss xdriver.expired
tran 4p $&t_end 40n 20p

let vgs = v(gate) - v(vss)
let vds = v(drain) - v(vss)

* stuck pulse, ended by the limit
meas tran stuck_rise when vgs=1.0 rise=last
meas tran stuck_fall when vgs=1.0 fall=1 td=$&stuck_rise
meas tran stuck_peak max vds from=$&stuck_fall to=$&t_end

* normal pulse before it, and the limit's output over the 20 cycles before the stuck edge
let before = t_edge - 1/freq
let idle_start = t_edge - 20/freq
meas tran normal_rise when vgs=1.0 rise=1 td=$&before
meas tran normal_fall when vgs=1.0 fall=1 td=$&normal_rise
meas tran normal_peak max vds from=$&normal_fall to=$&stuck_rise
meas tran idle_top max xdriver.expired from=$&idle_start to=$&t_edge

* figures
* The crossing is extrapolated through the normal and the stuck pulse. The drain's peak grows
* ever more slowly with pulse length, so this underestimates the crossing and the margin.
let on_phase_ps = 1e12*(normal_fall - normal_rise)
let limit_ps = 1e12*(stuck_fall - stuck_rise)
let limit_ratio = limit_ps/on_phase_ps
let idle_margin_ps = limit_ps - on_phase_ps
let slope = (stuck_peak - normal_peak)/(limit_ps - on_phase_ps)
let crossing_ps = limit_ps + (5.0 - stuck_peak)/slope
let crossing_margin_ps = crossing_ps - limit_ps
let limit_peak_v = stuck_peak
let limit_idle_v = idle_top
echo "on_phase_ps = $&on_phase_ps"
echo "limit_ps = $&limit_ps"
echo "limit_ratio = $&limit_ratio"
echo "limit_peak_v = $&limit_peak_v"
echo "crossing_margin_ps = $&crossing_margin_ps"
echo "idle_margin_ps = $&idle_margin_ps"
echo "limit_idle_v = $&limit_idle_v"
.endc

.end
