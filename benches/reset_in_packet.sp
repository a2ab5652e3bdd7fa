inswing reset_in_packet: the sequencer is reset during a packet at full output

.include $ROOT/benches/board.inc
.include $ROOT/benches/sequencer_cosim.inc

.param freq=915e6
.param period=31.25n
.param edge=200p
* reset released at 2 ns, ahead of the first clock edge; enable launched on the edge at 36.25 ns,
* two clocks after the release, withdrawn ten clocks later
.param launch_on={5n+period}
.param launch_off={launch_on+10*period}

* board supplies
Vvdd vdd_board 0 {vdd}

* clock, reset and enable from the chip's own domain, on a supply that is not counted
.include $ROOT/benches/clock.inc
* asserted again in the packet, away from any clock edge
Vreset reset_source 0 pwl(0 0 2n 0 {2n+edge} {vdd} {launch_on+5.3*period} {vdd} {launch_on+5.3*period+edge} 0)
* D moves half a period ahead of each launch edge
Venable enable_source 0 pwl(0 0 {launch_on-period/2} 0 {launch_on-period/2+edge} {vdd}
+ {launch_off-period/2} {vdd} {launch_off-period/2+edge} 0)
Renable enable_source enable_d 1k

.include $ROOT/benches/carrier.inc

* sequencer, RTL in Icarus with kit output buffers on vdd
Xsequencer clk rst_n enable receiver_on shifter_on driver_on clamp_off ready vdd vss inswing_sequencer_cosim

* reltol at twice ngspice's default takes a third fewer Newton iterations on the switching
* edges. At tt it moved no judged figure by more than 0.01 dB, 0.01 point of on-time or 3 mV.
.options reltol=2e-3

.control
set num_threads=1
* The sequencer's A-devices make ngspice tighten trtol from 7 to 1, which doubles the time
* points; xtrtol keeps the 7 that every other bench runs with, under pa's 20 ps step limit.
set xtrtol=7
save drain vss xpa.gate i(Vvdrain)
tran 4p 228.75n 0 20p

* reset at 201.9 ns; gate and drain current over the last 15 ns
* The drain has rung down to within 0.1 V of its supply by 210 ns at every
* corner, so no peak comes after the end of the run. The drain current printed
* here is still the supply settling after the reset, about -0.03 mA.
let vds = v(drain) - v(vss)
let vgs = v(xpa.gate) - v(vss)
meas tran vds_peak_v max vds
meas tran gate_peak_v max vgs from=213.75n to=228.75n
meas tran idrain avg i(Vvdrain) from=213.75n to=228.75n
let drain_ma = -1e3*idrain
echo "vds_peak_v = $&vds_peak_v"
echo "gate_peak_v = $&gate_peak_v"
echo "drain_ma = $&drain_ma"
.endc

.end
