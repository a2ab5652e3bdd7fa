inswing powerdown: every enable low, clock running

.include $ROOT/benches/board.inc
.include $ROOT/build/inswing_sequencer_gates.spice

.param period=31.25n
.param edge=200p

* board supplies
Vvdd vdd_board 0 {vdd}

* clock and enable come from the chip's own domain, on a supply that is not counted
.include $ROOT/benches/clock.inc
Venable enable_d 0 0
Vreset reset_source 0 pwl(0 0 20n 0 {20n+edge} {vdd})

* carrier source off, 50 ohm to ground
* A 0 dBm carrier left on adds about 0.1 uA at ff_hot and makes the run several times longer.
Rcarrier 0 rf_board 50

* sequencer as kit cells, outputs through kit buffers
Xsequencer clk rst_n enable receiver_q shifter_q driver_q clamp_q ready vdd vss inswing_sequencer_gates
Xbuf_receiver receiver_q vss vss vdd vdd receiver_on sky130_fd_sc_hd__buf_2
Xbuf_shifter shifter_q vss vss vdd vdd shifter_on sky130_fd_sc_hd__buf_2
Xbuf_driver driver_q vss vss vdd vdd driver_on sky130_fd_sc_hd__buf_2
Xbuf_clamp clamp_q vss vss vdd vdd clamp_off sky130_fd_sc_hd__buf_2

* reltol at twice ngspice's default takes a fifth fewer Newton iterations on the clock edges.
* At tt it moved the power-down current by 0.4 %.
.options reltol=2e-3

.control
set num_threads=1
save i(Vvdd) i(Vvdrv) i(Vvdrain) xpa.gate vss
tran 20p 0.7u 0 200p

meas tran idd avg i(Vvdd) from=0.45u to=0.7u
meas tran idrv avg i(Vvdrv) from=0.45u to=0.7u
meas tran idrain avg i(Vvdrain) from=0.45u to=0.7u
let gate = v(xpa.gate) - v(vss)
meas tran gate_peak_v max gate from=0.45u to=0.7u
let core_ua = -1e6*idd
let driver_ua = -1e6*idrv
let drain_ua = -1e6*idrain
let current_ua = core_ua + driver_ua + drain_ua
echo "current_ua = $&current_ua"
echo "core_ua = $&core_ua"
echo "driver_ua = $&driver_ua"
echo "drain_ua = $&drain_ua"
echo "gate_peak_v = $&gate_peak_v"
.endc

.end
