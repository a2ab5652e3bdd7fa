inswing carrier_loss: carrier stops during a packet at full output, switch must rest off

.include $ROOT/benches/board.inc

.param freq=915e6
.param stop_cycles=100

* board supplies
Vvdd vdd_board 0 {vdd}

* carrier, 0 dBm available from 50 ohm, stopped at the end of a whole cycle
Bcarrier carrier_source 0 V = 0.6325*sin(2*pi*{freq}*time)*(time < {stop_cycles/freq})
Rcarrier carrier_source rf_board 50

* enables through kit buffers, raised at 1 ns
Venable enable_source 0 pwl(0 0 1n 0 1.2n {vdd})
.include $ROOT/benches/enables.inc

.control
set num_threads=1
save drain vss xpa.gate i(Vvdrain)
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
.endc

.end
