inswing wakeup: sequencer raises the enables, the amplifier runs, then shuts down

.include $ROOT/benches/board.inc
.include $ROOT/benches/sequencer_cosim.inc

.param freq=915e6
.param period=31.25n
.param edge=200p
* enable launched on the clock edge at 67.5 ns, two clocks after reset release, withdrawn eight clocks later
.param launch_on={5n+2*period}
.param launch_off={launch_on+8*period}
.csparam freq={freq}
.csparam launch_on={launch_on}
.csparam launch_off={launch_off}

* board supplies
Vvdd vdd_board 0 {vdd}

* clock, reset and enable from the chip's own domain, on a supply that is not counted
.include $ROOT/benches/clock.inc
Vreset reset_source 0 pwl(0 0 20n 0 {20n+edge} {vdd})
* D moves half a period ahead of each launch edge
Venable enable_source 0 pwl(0 0 {launch_on-period/2} 0 {launch_on-period/2+edge} {vdd}
+ {launch_off-period/2} {vdd} {launch_off-period/2+edge} 0)
Renable enable_source enable_d 1k

.include $ROOT/benches/carrier.inc

* sequencer, RTL in Icarus with kit output buffers on vdd
Xsequencer clk rst_n enable receiver_on shifter_on driver_on clamp_off ready vdd vss inswing_sequencer_cosim

.control
set num_threads=1
save out drain vss enable
tran 4p 420n 0 40p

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

* peak over wake-up, packet and shut-down
let vds = v(drain) - v(vss)
meas tran vds_peak_v max vds

echo "pout_dbm = $&pout_dbm"
echo "vds_peak_v = $&vds_peak_v"
wrdata wakeup.dat v(out) v(enable)
.endc

.end
