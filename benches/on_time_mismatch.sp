inswing on_time_mismatch: switch on-time held by the on-time loop, one mismatch sample a run

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/inswing_network.spice

.param freq=915e6
.param edge=150p
.csparam freq={freq}

* board supplies and network
Vvdd vdd_board 0 {vdd}
Vvdrv vdrv_board 0 {vdrv}
Vvdrain vdrain_board 0 {vdrain}
Xboard drain rf_in vdd vdrv vss vss_rx rf_in vdd_board vdrv_board vdrain_board out inswing_network
Rrf_in rf_in 0 50
Rvss_rx vss_rx 0 1

* carrier at the driver input, vdrv swing, through about the level shifter's output resistance
Vcarrier carrier_source 0 pulse(0 {vdrv} 2n {edge} {edge} {0.5/freq-edge} {1/freq})
Rcarrier carrier_source carrier 300
Cw_carrier carrier vss 15f

* driver_on and clamp_off from a kit buffer, raised at 1 ns
Venable enable_source 0 pwl(0 0 1n 0 1.2n {vdd})
Renable enable_source enable 1k
Xbuf_enable enable 0 0 vdd vdd enables sky130_fd_sc_hd__buf_2

* driver, clamp and core as in the analog top, with its vdrv decoupling
Xdriver carrier enables hold gate driven vdrv vss inswing_driver
Xclamp enables gate hold vdrv vss inswing_clamp
Xcore driven driven gate drain vdrv vss inswing_core
XCDRV vdrv vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=84
Cw_hold hold vss 20f

* reltol at twice ngspice's default takes a third fewer Newton iterations on the switching
* edges. At tt it moved no judged figure by more than 0.01 dB, 0.01 point of on-time or 3 mV.
.options reltol=2e-3

.control
set num_threads=1
save gate vss
tran 4p 100n 70n 20p

* last 20 whole cycles, with the loop settled
let stop = 100e-9
let start = stop - 20/freq
let vgs = v(gate) - v(vss)
* on-time from the interpolated crossings of the turn-on level, over 19 whole cycles from start
* (a time average of vgs > turn_on would move with the step size by up to half a step an edge)
let high_time = 0
let k = 1
repeat 19
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when vgs=1.0 rise=$&k td=$&start
  meas tran t_fall when vgs=1.0 fall=1 td=$&t_rise
  let high_time = high_time + t_fall - t_rise
  let k = k + 1
end
let on_share = high_time*freq/19
let on_time_pct = 100*on_share
echo "on_time_pct = $&on_time_pct"
.endc

.end
