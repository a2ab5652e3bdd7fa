inswing on_time_loop: loop gain of the on-time loop, from a step of its reference

.include $ROOT/benches/board.inc

.param freq=915e6
.param step=5u
* The loop starts from its start tap, under its balance at every corner, and has settled by
* 160 ns; step at 165 ns; response recorded to 315 ns
.param record_start=160n
.param step_time=165n
.param record_stop=315n
.csparam freq={freq}
.csparam step={step}
.csparam record_start={record_start}
.csparam record_stop={record_stop}
.csparam driver_supply={vdrv}

* board supplies
Vvdd vdd_board 0 {vdd}

* the whole chain from the 0 dBm carrier, so the driver sees the receiver's and shifter's duty
.include $ROOT/benches/carrier.inc

* enables through kit buffers, raised at 1 ns
Venable enable_source 0 pwl(0 0 1n 0 1.2n {vdd})
.include $ROOT/benches/enables.inc

* The loop compares the gate's sliced average with its reference in one differential pair, so a
* small step of the reference, applied as a current into the divider tap, enters at the loop's
* summing point. With both inputs recorded, T = average/(reference - average) at each frequency.
Istep 0 xpa.xdriver.xloop.reference pwl(0 0 {step_time} 0 {step_time+100p} {step})

* measurement low-pass, three poles at 100 MHz, the same on both inputs;
* it removes the carrier ripple before the transforms and cancels in their ratio
Eaverage average 0 xpa.xdriver.xloop.average vss 1
Raverage_1 average average_1 1k
Caverage_1 average_1 0 1.59p
Raverage_2 average_1 average_2 1k
Caverage_2 average_2 0 1.59p
Raverage_3 average_2 average_3 1k
Caverage_3 average_3 0 1.59p
Ereference reference 0 xpa.xdriver.xloop.reference vss 1
Rreference_1 reference reference_1 1k
Creference_1 reference_1 0 1.59p
Rreference_2 reference_1 reference_2 1k
Creference_2 reference_2 0 1.59p
Rreference_3 reference_2 reference_3 1k
Creference_3 reference_3 0 1.59p

.control
set num_threads=1
save xpa.gate vss average_3 reference_3
tran 4p 315n 0 20p

* on-time before the step, over the last 20 whole cycles
let vgs = v(xpa.gate) - v(vss)
let on = vgs gt 1.0
let settle_start = record_start - 20/freq
meas tran on_share avg on from=$&settle_start to=$&record_start
let on_time_pct = 100*on_share

* Both filtered signals are flat before the step and settle again by record_stop, so the
* transform of each derivative is x(stop) e^(-j w T) - x(start) + j w (integral of x e^(-j w t)),
* with t and the record length T counted from record_start.
meas tran return_start find v(average_3) at=$&record_start
meas tran return_stop find v(average_3) at=$&record_stop
meas tran injected_start find v(reference_3) at=$&record_start
meas tran injected_stop find v(reference_3) at=$&record_stop
let record = record_stop - record_start

* the loop must be flat before the step: the average's drift over the 20 ns before it
let early = record_start - 20e-9
meas tran return_early find v(average_3) at=$&early
let drift_mv = 1e3*(return_start - return_early)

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
  let return_cos = v(average_3)*cosine
  let return_sin = v(average_3)*sine
  let injected_cos = v(reference_3)*cosine
  let injected_sin = v(reference_3)*sine
  meas tran rc integ return_cos from=$&record_start to=$&record_stop
  meas tran rs integ return_sin from=$&record_start to=$&record_stop
  meas tran ic integ injected_cos from=$&record_start to=$&record_stop
  meas tran is integ injected_sin from=$&record_start to=$&record_stop
  let return_re = return_stop*cos(w*record) - return_start + w*rs
  let return_im = w*rc - return_stop*sin(w*record)
  let injected_re = injected_stop*cos(w*record) - injected_start + w*is
  let injected_im = w*ic - injected_stop*sin(w*record)
  let error_re = injected_re - return_re
  let error_im = injected_im - return_im
  let error_sq = error_re^2 + error_im^2
  let gain_re = (return_re*error_re + return_im*error_im)/error_sq
  let gain_im = (return_im*error_re - return_re*error_im)/error_sq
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
  echo "drift_mv = $&drift_mv"
else
  echo "on_time_loop: loop gain never falls through unity between 0.5 and 500 MHz"
end
.endc

.end
