inswing vdd_absent: vdrv and vdrain up with no core supply, driver state preset to conduct

.include $ROOT/benches/board.inc

.param freq=915e6

* board supplies
Vvdd vdd_board 0 0

.include $ROOT/benches/carrier.inc

* enables asserted by logic on its own supply, through kit buffers that have none
Venable enable_source 0 {vdd}
.include $ROOT/benches/enables.inc

* shifter output and both carrier-gate latches start high, as after vdrv comes up alone
.ic v(xpa.shifted)={vdrv} v(xpa.xdriver.first_store)={vdrv} v(xpa.xdriver.last_store)={vdrv}

.control
set num_threads=1
save drain vss xpa.gate xpa.hold i(Vvdrain) i(Vvdrv)
tran 4p 200n 0 20p

let vgs = v(xpa.gate) - v(vss)
meas tran gate_peak_v max vgs from=150n to=200n
meas tran hold_v avg v(xpa.hold) from=150n to=200n
meas tran idrain avg i(Vvdrain) from=150n to=200n
meas tran idrv avg i(Vvdrv) from=150n to=200n
let drain_ma = -1e3*idrain
let driver_ma = -1e3*idrv
echo "gate_peak_v = $&gate_peak_v"
echo "hold_v = $&hold_v"
echo "drain_ma = $&drain_ma"
echo "driver_ma = $&driver_ma"
.endc

.end
