* inswing_receiver start-up from receiver_on, with and without carrier

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param fc=915e6 amplitude=0.632
.csparam vhalf={vdd/2}
.csparam period={1/fc}

* supplies, one per receiver so that each leakage is seen alone
vdd_carrier vdd_carrier 0 {vdd}
vdd_quiet vdd_quiet 0 {vdd}
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdrv}

* carrier through source and bond wire, and a quiet input
vcarrier carrier 0 sin(0 {amplitude} {fc})
rsource carrier source 50
lbond source rf_carrier 1n
rsource_quiet 0 source_quiet 50
lbond_quiet source_quiet rf_quiet 1n

* sequence: receiver on at 5 ns, shifter on one 32 MHz clock later; the run ends as the shifter turns
* off at 130 ns, since the receivers' leakage is counted in the powerdown bench
vreceiver_on receiver_pulse 0 pwl(0 0 5n 0 5.1n {vdd} 140n {vdd} 140.1n 0)
rreceiver_on receiver_pulse receiver_drive 1k
xbuf_receiver receiver_drive 0 0 vdd vdd receiver_on sky130_fd_sc_hd__buf_2
vshifter_on shifter_pulse 0 pwl(0 0 36.25n 0 36.35n {vdd} 130n {vdd} 130.1n 0)
rshifter_on shifter_pulse shifter_drive 1k
xbuf_shifter shifter_drive 0 0 vdd vdd shifter_on sky130_fd_sc_hd__buf_2

xdut_carrier rf_carrier out_carrier out_b_carrier receiver_on shifter_on vdd_carrier 0 inswing_receiver
xdut_quiet rf_quiet out_quiet out_b_quiet receiver_on shifter_on vdd_quiet 0 inswing_receiver

* level shifter loads
xshifter_carrier out_carrier out_b_carrier shifted_carrier vdd vdrv 0 inswing_level_shifter
xshifter_quiet out_quiet out_b_quiet shifted_quiet vdd vdrv 0 inswing_level_shifter
cwire_carrier shifted_carrier 0 10f $ estimated wire load and driver input
cwire_quiet shifted_quiet 0 10f $ estimated wire load and driver input

.control
set num_threads=1
save v(receiver_on) v(xdut_carrier.sense) v(xdut_quiet.sense) v(out_quiet)
tran 5p 131n

let failed = 0
let edge = -1
meas tran edge when v(receiver_on)=vhalf rise=1
if edge < 0
  let failed = 1
  let edge = 5n
end

* final bias, cycle-averaged over the last ten carrier periods before shutdown
let final_start = edge + 100*period
let final_stop = final_start + 10*period
let final_carrier = -100
let final_quiet = -100
meas tran final_carrier avg v(xdut_carrier.sense) from=$&final_start to=$&final_stop
meas tran final_quiet avg v(xdut_quiet.sense) from=$&final_start to=$&final_stop
if final_carrier < -99 or final_quiet < -99
  let failed = 1
end

* last carrier period whose average bias is more than 10 mV from final
let tolerance = 10m
let last_carrier = 0
let last_quiet = 0
let k = 0
repeat 100
  let window_start = edge + k*period
  let window_stop = window_start + period
  let bias_carrier = -100
  let bias_quiet = -100
  meas tran bias_carrier avg v(xdut_carrier.sense) from=$&window_start to=$&window_stop
  meas tran bias_quiet avg v(xdut_quiet.sense) from=$&window_start to=$&window_stop
  if bias_carrier < -99 or bias_quiet < -99
    let failed = 1
  end
  if abs(bias_carrier - final_carrier) > tolerance
    let last_carrier = k + 1
  end
  if abs(bias_quiet - final_quiet) > tolerance
    let last_quiet = k + 1
  end
  let k = k + 1
end

* quiet receiver's out while both enables are high, which must stay low
let quiet_out_max_v = 100
meas tran quiet_out_max_v max v(out_quiet) from=40n to=130n
if quiet_out_max_v > 99
  let failed = 1
end

let settle_carrier_ns = 1e9*period*last_carrier
let settle_quiet_ns = 1e9*period*last_quiet
let settle_ns = settle_carrier_ns
if settle_quiet_ns > settle_ns
  let settle_ns = settle_quiet_ns
end

if failed = 0
  echo "settle_ns = $&settle_ns"
  echo "settle_carrier_ns = $&settle_carrier_ns"
  echo "settle_quiet_ns = $&settle_quiet_ns"
  echo "quiet_out_max_v = $&quiet_out_max_v"
else
  echo "receiver_start: a measurement failed"
end
.endc

.end
