inswing driver_split: where the driver supply goes at 915 MHz, stage by stage (run with --schematic)

.include $ROOT/benches/board.inc

.param freq=915e6
.param turn_on=1.0
.csparam freq={freq}
.csparam turn_on={turn_on}
.csparam core_supply={vdd}
.csparam driver_supply={vdrv}
.csparam drain_supply={vdrain}

* Device currents are read by instance name, which only the schematic netlist keeps:
* make records runs this bench with --schematic, so the core here has no wiring loads.

* board supplies
Vvdd vdd_board 0 {vdd}

.include $ROOT/benches/carrier.inc

* enables through kit buffers, raised at 1 ns
Venable enable_source 0 pwl(0 0 1n 0 1.2n {vdd})
.include $ROOT/benches/enables.inc

.control
set num_threads=1
save vdrv i(Vvdrv) @m.xpa.xcore.xmp.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xpa.xdriver.xmfp.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xpa.xdriver.xmep1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xpa.xdriver.xmg1p.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xpa.xdriver.xmg2p.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xpa.xdriver.xmbp.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 4p 120n 80n 20p

* last 20 whole cycles
let stop = 120e-9
let start = stop - 20/freq
meas tran idrv avg i(Vvdrv) from=$&start to=$&stop
let driver_mw = -1e3*idrv*driver_supply
meas tran i_core_last_stage avg @m.xpa.xcore.xmp.msky130_fd_pr__pfet_g5v0d10v5[id] from=$&start to=$&stop
meas tran i_taper_out avg @m.xpa.xdriver.xmfp.msky130_fd_pr__pfet_g5v0d10v5[id] from=$&start to=$&stop
meas tran i_taper_in avg @m.xpa.xdriver.xmep1.msky130_fd_pr__pfet_g5v0d10v5[id] from=$&start to=$&stop
meas tran i_last_gate avg @m.xpa.xdriver.xmg1p.msky130_fd_pr__pfet_g5v0d10v5[id] from=$&start to=$&stop
meas tran i_last_gate_2 avg @m.xpa.xdriver.xmg2p.msky130_fd_pr__pfet_g5v0d10v5[id] from=$&start to=$&stop
meas tran i_carrier_buffer avg @m.xpa.xdriver.xmbp.msky130_fd_pr__pfet_g5v0d10v5[id] from=$&start to=$&stop
* each pfet's drain current, which the kit model gives positive from source to drain, times the driver supply
let core_last_stage_mw = 1e3*i_core_last_stage*driver_supply
let taper_out_mw = 1e3*i_taper_out*driver_supply
let taper_in_mw = 1e3*i_taper_in*driver_supply
let last_gate_mw = 1e3*(i_last_gate + i_last_gate_2)*driver_supply
let carrier_buffer_mw = 1e3*i_carrier_buffer*driver_supply
let rest_mw = driver_mw - core_last_stage_mw - taper_out_mw - taper_in_mw - last_gate_mw - carrier_buffer_mw
echo "driver_mw = $&driver_mw"
echo "core_last_stage_mw = $&core_last_stage_mw"
echo "taper_out_mw = $&taper_out_mw"
echo "taper_in_mw = $&taper_in_mw"
echo "last_gate_mw = $&last_gate_mw"
echo "carrier_buffer_mw = $&carrier_buffer_mw"
echo "rest_mw = $&rest_mw"
.endc

.end
