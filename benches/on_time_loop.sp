inswing on_time_loop: loop gain of the on-time loop, from a step injected at its sense input

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/inswing_network.spice

.param freq=915e6
.param edge=150p
.param step=50m
* loop settled by 110 ns; step at 115 ns; response recorded to 265 ns
.param record_start=110n
.param step_time=115n
.param record_stop=265n
.csparam freq={freq}
.csparam step={step}
.csparam record_start={record_start}
.csparam record_stop={record_stop}
.csparam driver_supply={vdrv}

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
Xdriver carrier enables hold sense driven vdrv vss inswing_driver
Xclamp enables gate hold vdrv vss inswing_clamp
Xcore driven gate drain vdrv vss inswing_core
XCDRV vdrv vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=84
Cw_hold hold vss 20f

* Middlebrook voltage injection between the switch gate (driven by the last stage, a few ohms)
* and the loop's sense input (50 kohm of filter and small gates), where the injected voltage
* sees a low source and a high load impedance
Vinject sense gate pwl(0 0 {step_time} 0 {step_time+100p} {step})

* measurement low-pass, three poles at 100 MHz, the same on the return and on the injection;
* it removes the carrier before the transforms and cancels in their ratio
Ereturn return 0 gate vss 1
Rreturn_1 return return_1 1k
Creturn_1 return_1 0 1.59p
Rreturn_2 return_1 return_2 1k
Creturn_2 return_2 0 1.59p
Rreturn_3 return_2 return_3 1k
Creturn_3 return_3 0 1.59p
Einjected injected 0 sense gate 1
Rinjected_1 injected injected_1 1k
Cinjected_1 injected_1 0 1.59p
Rinjected_2 injected_1 injected_2 1k
Cinjected_2 injected_2 0 1.59p
Rinjected_3 injected_2 injected_3 1k
Cinjected_3 injected_3 0 1.59p

.control
set num_threads=1
save gate vss return_3 injected_3 xdriver.control
tran 4p 265n 0 20p

* on-time before the step, over the last 20 whole cycles
let vgs = v(gate) - v(vss)
let on = vgs gt 1.0
let settle_start = record_start - 20/freq
meas tran on_share avg on from=$&settle_start to=$&record_start
let on_time_pct = 100*on_share

* Both filtered signals are flat before the step and settle again by record_stop, so the
* transform of each derivative is x(stop) e^(-j w T) - x(start) + j w (integral of x e^(-j w t)),
* with t and the record length T counted from record_start.
* T = -return/(return + injected), Middlebrook's voltage-injection loop gain.
meas tran return_start find v(return_3) at=$&record_start
meas tran return_stop find v(return_3) at=$&record_stop
meas tran injected_start find v(injected_3) at=$&record_start
meas tran injected_stop find v(injected_3) at=$&record_stop
let record = record_stop - record_start

let points = 49
let frequencies = vector(points)
let magnitudes = vector(points)
let phases = vector(points)
let index = 0
while index < points
  let f = 0.5e6*10^(index/16)
  let w = 2*pi*f
  let cosine = cos(w*(time - record_start))
  let sine = sin(w*(time - record_start))
  let return_cos = v(return_3)*cosine
  let return_sin = v(return_3)*sine
  let injected_cos = v(injected_3)*cosine
  let injected_sin = v(injected_3)*sine
  meas tran rc integ return_cos from=$&record_start to=$&record_stop
  meas tran rs integ return_sin from=$&record_start to=$&record_stop
  meas tran ic integ injected_cos from=$&record_start to=$&record_stop
  meas tran is integ injected_sin from=$&record_start to=$&record_stop
  let return_re = return_stop*cos(w*record) - return_start + w*rs
  let return_im = w*rc - return_stop*sin(w*record)
  let injected_re = injected_stop*cos(w*record) - injected_start + w*is
  let injected_im = w*ic - injected_stop*sin(w*record)
  let sum_re = return_re + injected_re
  let sum_im = return_im + injected_im
  let sum_sq = sum_re^2 + sum_im^2
  let gain_re = -(return_re*sum_re + return_im*sum_im)/sum_sq
  let gain_im = -(return_im*sum_re - return_re*sum_im)/sum_sq
  let frequencies[index] = f
  let magnitudes[index] = sqrt(gain_re^2 + gain_im^2)
  let phases[index] = 180/pi*ph(gain_re + j(gain_im))
  let index = index + 1
end

* first fall through unity, interpolated on a log frequency scale
let crossing = -1
let index = 1
while index < points
  if crossing < 0 and magnitudes[index-1] >= 1 and magnitudes[index] < 1
    let crossing = index
  end
  let index = index + 1
end
if crossing > 0
  let above = crossing - 1
  let fraction = log10(magnitudes[above])/(log10(magnitudes[above]) - log10(magnitudes[crossing]))
  let unity_mhz = 1e-6*frequencies[above]*(frequencies[crossing]/frequencies[above])^fraction
  let unity_phase = phases[above] + fraction*(phases[crossing] - phases[above])
  if unity_phase > 90
    let unity_phase = unity_phase - 360
  end
  let phase_margin_deg = 180 + unity_phase
  let low_gain_db = 20*log10(magnitudes[0])
  echo "on_time_pct = $&on_time_pct"
  echo "unity_mhz = $&unity_mhz"
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "gain_at_0p5mhz_db = $&low_gain_db"
else
  echo "on_time_loop: loop gain never falls through unity between 0.5 and 500 MHz"
end
.endc

.end
