inswing carrier_gap: the carrier is lost and restored in a packet; the on-time loop holds its control

.include $ROOT/benches/board.inc

.param freq=915e6
* loop settled by 100 ns; carrier gone from cycle 100 (109.3 ns) to cycle 146 (159.6 ns), at zero
* crossings; back to the end of the run at 230 ns
.param gap_start={100/freq}
.param gap_stop={146/freq}
.csparam freq={freq}
.csparam gap_start={gap_start}
.csparam gap_stop={gap_stop}

* board supplies
Vvdd vdd_board 0 {vdd}

* 0 dBm carrier from 50 ohm, switched off for the gap (the two conditions never hold together)
Bcarrier carrier_source 0 V = 0.6325*sin(2*pi*freq*time)*((time < gap_start) + (time > gap_stop))
Rcarrier carrier_source rf_board 50

* enables through kit buffers, raised at 1 ns
Venable enable_source 0 pwl(0 0 1n 0 1.2n {vdd})
.include $ROOT/benches/enables.inc

.control
set num_threads=1
save drain vss xpa.gate xpa.xdriver.control
tran 4p 230n 0 20p

let vds = v(drain) - v(vss)
let vgs = v(xpa.gate) - v(vss)
let on = vgs gt 1.0
let period = 1/freq
let before_start = gap_start - 20*period
* the loop's control over the last 20 cycles before the gap, and at the gap's end
meas tran control_before_v avg xpa.xdriver.control from=$&before_start to=$&gap_start
let gap_end = gap_stop - 1e-9
meas tran control_gap_end_v find xpa.xdriver.control at=$&gap_end
let control_drift_mv = 1e3*(control_gap_end_v - control_before_v)
* switch on-time before the gap, over the first 10 cycles after it and over the last 20 cycles
meas tran on_before avg on from=$&before_start to=$&gap_start
let first_stop = gap_stop + 10*period
meas tran on_first avg on from=$&gap_stop to=$&first_stop
let last_start = 230e-9 - 20*period
meas tran on_last avg on from=$&last_start to=230n
* gate during the gap, from 20 ns after the carrier stops
let quiet_start = gap_start + 20e-9
meas tran gate_gap_peak_v max vgs from=$&quiet_start to=$&gap_stop
meas tran vds_peak_v max vds
let on_time_before_pct = 100*on_before
let on_time_first_pct = 100*on_first
let on_time_last_pct = 100*on_last
echo "control_before_v = $&control_before_v"
echo "control_gap_end_v = $&control_gap_end_v"
echo "control_drift_mv = $&control_drift_mv"
echo "on_time_before_pct = $&on_time_before_pct"
echo "on_time_first_pct = $&on_time_first_pct"
echo "on_time_last_pct = $&on_time_last_pct"
echo "gate_gap_peak_v = $&gate_gap_peak_v"
echo "vds_peak_v = $&vds_peak_v"
.endc

.end
