inswing carrier_loss: carrier stops during a packet at full output, switch must rest off

.include $ROOT/benches/board.inc

.param freq=915e6
.param stop_cycles=100
.csparam freq={freq}
.csparam core_half={vdd/2}

* board supplies
Vvdd vdd_board 0 {vdd}

* carrier, 0 dBm available from 50 ohm, stopped at the end of a whole cycle
Bcarrier carrier_source 0 V = 0.6325*sin(2*pi*{freq}*time)*(time < {stop_cycles/freq})
Rcarrier carrier_source rf_board 50

* enables through kit buffers, raised at 1 ns
Venable enable_source 0 pwl(0 0 1n 0 1.2n {vdd})
.include $ROOT/benches/enables.inc

* reltol at twice ngspice's default takes a third fewer Newton iterations on the switching
* edges. At tt it moved no judged figure by more than 0.01 dB, 0.01 point of on-time or 3 mV.
.options reltol=2e-3

.control
set num_threads=1
save drain vss vss_rx xpa.gate xpa.carrier i(Vvdrain)
tran 4p 260n 0 20p

* the carrier stops at 109 ns; judge the last 50 ns
let vds = v(drain) - v(vss)
let vgs = v(xpa.gate) - v(vss)
meas tran vds_peak_v max vds
meas tran gate_peak_v max vgs from=210n to=260n
meas tran idrain avg i(Vvdrain) from=210n to=260n
let drain_ma = -1e3*idrain
echo "vds_peak_v = $&vds_peak_v"
echo "gate_peak_v = $&gate_peak_v"
echo "drain_ma = $&drain_ma"

* receiver's last pulse and the one before it, on its out at half of vdd
let carrier_rx = v(xpa.carrier) - v(vss_rx)
let t_last_rise = -1
let t_last_fall = -1
meas tran t_last_rise when carrier_rx=$&core_half rise=last
meas tran t_last_fall when carrier_rx=$&core_half fall=last
if t_last_rise > 0 and t_last_fall > t_last_rise
  let normal_from = t_last_rise - 1.5/freq
  let t_normal_rise = -1
  let t_normal_fall = -1
  meas tran t_normal_rise when carrier_rx=$&core_half rise=1 td=$&normal_from
  meas tran t_normal_fall when carrier_rx=$&core_half fall=1 td=$&t_normal_rise
  if t_normal_rise > 0 and t_normal_fall > t_normal_rise
    let last_pulse_ns = 1e9*(t_last_fall - t_last_rise)
    let normal_pulse_ns = 1e9*(t_normal_fall - t_normal_rise)
    echo "last_pulse_ns = $&last_pulse_ns"
    echo "normal_pulse_ns = $&normal_pulse_ns"
  else
    echo "carrier_loss: no whole pulse before the last one"
  end
else
  echo "carrier_loss: the receiver output does not end low"
end
.endc

.end
