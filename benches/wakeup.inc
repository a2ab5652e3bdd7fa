* wake-up set-up shared by wakeup and wakeup_peak: the sequencer raises the enables on the
* launch edge and takes them back packet_clocks later. The deck sets packet_clocks.
.include $ROOT/benches/board.inc
.include $ROOT/benches/sequencer_cosim.inc

.param freq=915e6
.param period=31.25n
.param edge=200p
* reset released at 2 ns, ahead of the first clock edge, and the enable launched on the edge at
* 36.25 ns, two clocks after the release, withdrawn packet_clocks later; the deck sets packet_clocks
.param launch_on={5n+period}
.param launch_off={launch_on+packet_clocks*period}
.csparam freq={freq}
.csparam launch_on={launch_on}
.csparam launch_off={launch_off}

* board supplies
Vvdd vdd_board 0 {vdd}

* clock, reset and enable from the chip's own domain, on a supply that is not counted
.include $ROOT/benches/clock.inc
Vreset reset_source 0 pwl(0 0 2n 0 {2n+edge} {vdd})
* D moves half a period ahead of each launch edge
Venable enable_source 0 pwl(0 0 {launch_on-period/2} 0 {launch_on-period/2+edge} {vdd}
+ {launch_off-period/2} {vdd} {launch_off-period/2+edge} 0)
Renable enable_source enable_d 1k

.include $ROOT/benches/carrier.inc

* sequencer, RTL in Icarus with kit output buffers on vdd
Xsequencer clk rst_n enable receiver_on shifter_on driver_on clamp_off ready vdd vss inswing_sequencer_cosim
