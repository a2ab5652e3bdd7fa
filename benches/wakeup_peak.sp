inswing wakeup_peak: peak drain voltage over wake-up, a short packet and shut-down

* five clocks of packet: the first pulses, from the on-time loop's rest state, come within the
* first clock after driver_on, and shut-down starts before the loop has fully settled;
* the run ends 45 ns after the withdrawal: clamp_off falls 32 ns after it, and the drain has
* rung down 10 ns later
.param packet_clocks=5
.include $ROOT/benches/wakeup.inc

* reltol at twice ngspice's default takes a third fewer Newton iterations on the switching
* edges. At tt it moved no judged figure by more than 0.01 dB, 0.01 point of on-time or 3 mV.
.options reltol=2e-3

.control
set num_threads=1
* The sequencer's A-devices make ngspice tighten trtol from 7 to 1, which doubles the time
* points; xtrtol keeps the 7 that every other bench runs with, under pa's 20 ps step limit.
set xtrtol=7
save drain vss
let stop = launch_off + 45e-9
tran 4p $&stop 0 20p

let vds = v(drain) - v(vss)
meas tran vds_peak_v max vds
echo "vds_peak_v = $&vds_peak_v"
.endc

.end
