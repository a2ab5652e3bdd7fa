* inswing_receiver duty cycle at 915 MHz, 0 dBm carrier, loaded by the level shifter

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param fc=915e6 amplitude=0.632
.csparam vhalf={vdd/2}
.csparam vdrv_half={vdrv/2}

* supplies, the receiver alone on vdd
vdd vdd 0 {vdd}
vdd_shifter vdd_shifter 0 {vdd}
vdrv vdrv 0 {vdrv}
vlogic logic 0 {vdd}

* carrier through source and bond wire
vcarrier carrier 0 sin(0 {amplitude} {fc})
rsource carrier source 50
lbond source rf_in 1n

* enables from kit buffers
vreceiver_on receiver_pulse 0 pulse(0 {vdd} 5n 100p 100p 1 2)
rreceiver_on receiver_pulse receiver_drive 1k
xbuf_receiver receiver_drive 0 0 logic logic receiver_on sky130_fd_sc_hd__buf_2
vshifter_on shifter_pulse 0 pulse(0 {vdd} 36.25n 100p 100p 1 2)
rshifter_on shifter_pulse shifter_drive 1k
xbuf_shifter shifter_drive 0 0 logic logic shifter_on sky130_fd_sc_hd__buf_2

xdut rf_in out out_b receiver_on shifter_on vdd 0 inswing_receiver

* level shifter and first driver stage
xshifter out out_b shifted vdd_shifter vdrv 0 inswing_level_shifter
xdriver_p driver shifted vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdriver_n driver shifted 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
cwire_shifted shifted 0 5f $ estimated wire load
cwire_driver driver 0 5f $ estimated wire load

.control
set num_threads=1
save v(out) v(shifted) i(vdd)
tran 2p 90n 0 10p

* whole cycles after settling
let failed = 0
let first_rise = -1
meas tran first_rise when v(out)=vhalf rise=1 td=60n
if first_rise < 0
  let failed = 1
end
let high_time = 0
let k = 1
repeat 20
  let edge_rise = -1
  let edge_fall = -1
  meas tran edge_rise when v(out)=vhalf rise=$&k td=60n
  meas tran edge_fall when v(out)=vhalf fall=1 td=$&edge_rise
  if edge_rise < 0 or edge_fall < 0
    let failed = 1
  end
  let high_time = high_time + edge_fall - edge_rise
  let k = k + 1
end
let last_rise = -1
meas tran last_rise when v(out)=vhalf rise=21 td=60n
if last_rise < 0
  let failed = 1
end

meas tran supply_current avg i(vdd) from=$&first_rise to=$&last_rise

* duty after the level shifter, over the same whole cycles
let shifted_high = 0
let shifted_ok = 1
let shifted_first = -1
let shifted_last = -1
meas tran shifted_first when v(shifted)=vdrv_half rise=1 td=60n
meas tran shifted_last when v(shifted)=vdrv_half rise=21 td=60n
if shifted_first < 0 or shifted_last < 0
  let shifted_ok = 0
end
let k = 1
repeat 20
  let shifted_rise = -1
  let shifted_fall = -1
  meas tran shifted_rise when v(shifted)=vdrv_half rise=$&k td=60n
  meas tran shifted_fall when v(shifted)=vdrv_half fall=1 td=$&shifted_rise
  if shifted_rise < 0 or shifted_fall < 0
    let shifted_ok = 0
  end
  let shifted_high = shifted_high + shifted_fall - shifted_rise
  let k = k + 1
end

if failed = 0
  let duty_pct = 100*high_time/(last_rise - first_rise)
  let current_ma = -1000*supply_current
  echo "duty_pct = $&duty_pct"
  echo "current_ma = $&current_ma"
  if shifted_ok = 1
    let shifted_duty_pct = 100*shifted_high/(shifted_last - shifted_first)
    echo "shifted_duty_pct = $&shifted_duty_pct"
  else
    echo "receiver_duty: the level shifter output has fewer than 21 rising edges after 60 ns"
  end
else
  echo "receiver_duty: out has fewer than 21 rising edges after 60 ns"
end
.endc

.end
