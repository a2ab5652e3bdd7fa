inswing wakeup: sequencer raises the enables, the amplifier runs to the end of the packet

* seven clocks of packet: the output settles within 173 ns of the enable edge at every corner,
* 24 ns before the last 20 cycles that set the final power; the run stops just after the
* withdrawal, which the post script needs to find the packet's end
.param packet_clocks=7
.include $ROOT/benches/wakeup.inc

* reltol at twice ngspice's default takes a third fewer Newton iterations on the switching
* edges. At tt it moved no judged figure by more than 0.01 dB, 0.01 point of on-time or 3 mV.
.options reltol=2e-3

.control
set num_threads=1
* The sequencer's A-devices make ngspice tighten trtol from 7 to 1, which doubles the time
* points; xtrtol keeps the 7 that every other bench runs with, under pa's 20 ps step limit.
set xtrtol=7
save out drain vss enable
let stop = launch_off + 3e-9
tran 4p $&stop 0 20p

* final power over the 20 cycles before enable is withdrawn
let stop = launch_off
let start = stop - 20/freq
let omega = 2*pi*freq
let in_phase = v(out)*cos(omega*time)
let quadrature = v(out)*sin(omega*time)
meas tran out_cos integ in_phase from=$&start to=$&stop
meas tran out_sin integ quadrature from=$&start to=$&stop
let amplitude = 2*sqrt(out_cos^2 + out_sin^2)/(stop - start)
let pout_dbm = 10*log10(1e3*amplitude^2/(2*50))

echo "pout_dbm = $&pout_dbm"
wrdata wakeup.dat v(out) v(enable)
.endc

.end
