inswing limit_time: the carrier at the driver's input sticks high, and the on-time limit ends the pulse

.param freq=915e6
.param edge=150p
* 60 whole cycles, then the carrier stays high from the next rising edge on
.param t_stop={2n+60.25/freq}
.csparam freq={freq}
.csparam t_stop={t_stop}

* board supplies, network, enables, and the driver, clamp and core
Vvdd vdd_board 0 {vdd}
.include $ROOT/benches/driver_board.inc

* carrier at the driver input, vdrv swing, through about the level shifter's output resistance;
* a quarter period into cycle 61 it is held at vdrv
Vpulse carrier_pulse 0 pulse(0 {vdrv} 2n {edge} {edge} {0.5/freq-edge} {1/freq})
Vhigh carrier_high 0 {vdrv}
Bcarrier carrier_source 0 V = v(carrier_pulse)*(time < t_stop) + v(carrier_high)*(time >= t_stop)
Rcarrier carrier_source carrier 300
Cw_carrier carrier vss 15f

.control
set num_threads=1
save gate drain vss
let stop = t_stop + 20e-9
tran 4p $&stop 40n 20p

let vgs = v(gate) - v(vss)
let vds = v(drain) - v(vss)
* the stuck pulse: the last rise of the gate through 1.0 V and the fall after it
meas tran stuck_rise when vgs=1.0 rise=last
meas tran stuck_fall when vgs=1.0 fall=1 td=$&stuck_rise
* the normal pulse before it
let before = t_stop - 1/freq
meas tran normal_rise when vgs=1.0 rise=1 td=$&before
meas tran normal_fall when vgs=1.0 fall=1 td=$&normal_rise
let limit_ps = 1e12*(stuck_fall - stuck_rise)
let normal_ps = 1e12*(normal_fall - normal_rise)
meas tran vds_peak_v max vds
echo "limit_ps = $&limit_ps"
echo "normal_ps = $&normal_ps"
echo "vds_peak_v = $&vds_peak_v"
.endc

.end
