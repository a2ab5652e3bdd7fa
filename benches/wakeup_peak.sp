inswing wakeup_peak: peak drain voltage over wake-up, a short packet and shut-down

* five clocks of packet: the first pulses, from the on-time loop's rest state, come within the
* first clock after driver_on, and shut-down starts before the loop has fully settled;
* the run ends 70 ns after the withdrawal, once clamp_off and driver_on have fallen
.param packet_clocks=5
.include $ROOT/benches/wakeup.inc

.control
set num_threads=1
save drain vss
let stop = launch_off + 70e-9
tran 4p $&stop 0 40p

let vds = v(drain) - v(vss)
meas tran vds_peak_v max vds
echo "vds_peak_v = $&vds_peak_v"
.endc

.end
