Level shifter edges, levels, delay, skew, supply current, power-down leakage and vdd loss at 915 MHz

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param period={1/915e6} edge=100p

* Supplies
* The stimulus inverters and the load inverter have their own sources, so the
* current and leakage figures belong to the shifter alone.
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdrv}
Vsrc src 0 {vdd}
Vload load 0 {vdrv}

* Clock at 915 MHz
* inv_4 drives about as hard as the receiver's output stage, so the input edges
* are close to the ones the shifter sees in the amplifier.
Vclk clk 0 pulse({vdd} 0 {period/4} {edge} {edge} {period/2-edge} {period})
Vclk_b clk_b 0 pulse(0 {vdd} {period/4} {edge} {edge} {period/2-edge} {period})
Rclk clk clk_r 500
Rclk_b clk_b clk_b_r 500
Xdrive clk_r 0 0 src src in sky130_fd_sc_hd__inv_4
Xdrive_b clk_b_r 0 0 src src in_b sky130_fd_sc_hd__inv_4
* estimated wire load
Cwire_in in 0 2f
Cwire_in_b in_b 0 2f

Xdut in in_b out vdd vdrv 0 inswing_level_shifter

* Driver first stage
XMload_p drv out load load sky130_fd_pr__pfet_g5v0d10v5 W=12 L=0.5 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMload_n drv out 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
* estimated wire load
Cwire_out out 0 15f
Cwire_drv drv 0 5f

* Second copy held in power-down (in low, in_b high)
Vdd_pd vdd_pd 0 {vdd}
Vdrv_pd vdrv_pd 0 {vdrv}
Xhold src 0 0 src src in_pd sky130_fd_sc_hd__inv_4
Xhold_b 0 0 0 src src in_b_pd sky130_fd_sc_hd__inv_4
Xpd in_pd in_b_pd out_pd vdd_pd vdrv_pd 0 inswing_level_shifter
XMload_pd_p drv_pd out_pd load load sky130_fd_pr__pfet_g5v0d10v5 W=12 L=0.5 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMload_pd_n drv_pd out_pd 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
* estimated wire load
Cwire_out_pd out_pd 0 15f

* Third copy: core supply lost at 10 ns with out high, vdrv kept
* The receiver side collapses with vdd, so the stimulus inverters share the ramp.
Vdd_loss vdd_loss 0 pwl(0 {vdd} 10n {vdd} 10.5n 0)
Vdrv_loss vdrv_loss 0 {vdrv}
Xloss_drive 0 0 0 vdd_loss vdd_loss in_loss sky130_fd_sc_hd__inv_4
Xloss_drive_b vdd_loss 0 0 vdd_loss vdd_loss in_b_loss sky130_fd_sc_hd__inv_4
Xloss in_loss in_b_loss out_loss vdd_loss vdrv_loss 0 inswing_level_shifter
XMload_loss_p drv_loss out_loss load load sky130_fd_pr__pfet_g5v0d10v5 W=12 L=0.5 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMload_loss_n drv_loss out_loss 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
* estimated wire load
Cwire_out_loss out_loss 0 15f

* Fourth copy: core supply sags to zero from 10 ns to 30 ns with the clock running
Vdd_sag vdd_sag 0 pwl(0 {vdd} 10n {vdd} 30n 0)
Vdrv_sag vdrv_sag 0 {vdrv}
Xsag_drive clk_r 0 0 vdd_sag vdd_sag in_sag sky130_fd_sc_hd__inv_4
Xsag_drive_b clk_b_r 0 0 vdd_sag vdd_sag in_b_sag sky130_fd_sc_hd__inv_4
Xsag in_sag in_b_sag out_sag vdd_sag vdrv_sag 0 inswing_level_shifter
XMload_sag_p drv_sag out_sag load load sky130_fd_pr__pfet_g5v0d10v5 W=12 L=0.5 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMload_sag_n drv_sag out_sag 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
* estimated wire load
Cwire_out_sag out_sag 0 15f

.csparam vdd_level={vdd}
.csparam vdrv_level={vdrv}

.control
set num_threads=1
save v(in) v(out) i(Vdd) i(Vdrv) i(Vdd_pd) i(Vdrv_pd) v(out_loss) v(out_sag) v(vdd_sag)
tran 2p 31n

* Measurement windows
* The figures are taken on the seventh cycle, where the outputs have settled;
* each window opens an eighth of a period ahead of the input edge.
let period = 1/915e6
let rise_start = 6*period + period/8
let fall_start = rise_start + period/2
let average_end = rise_start + 8*period
let in_half = vdd_level/2
let out_half = vdrv_level/2
let out_low = 0.1*vdrv_level
let out_high = 0.9*vdrv_level

* Delays and skew
let t_rise = -1
let t_fall = -1
meas tran t_rise trig v(in) val=$&in_half td=$&rise_start rise=1 targ v(out) val=$&out_half td=$&rise_start rise=1
meas tran t_fall trig v(in) val=$&in_half td=$&fall_start fall=1 targ v(out) val=$&out_half td=$&fall_start fall=1
if t_rise > 0
  let delay_rise_ps = t_rise*1e12
  echo "delay_rise_ps = $&delay_rise_ps"
end
if t_fall > 0
  let delay_fall_ps = t_fall*1e12
  echo "delay_fall_ps = $&delay_fall_ps"
end
if t_rise > 0 and t_fall > 0
  let skew_ps = (t_rise - t_fall)*1e12
  echo "skew_ps = $&skew_ps"
end

* Output edges, 10 to 90 %
let t_edge_rise = -1
let t_edge_fall = -1
meas tran t_edge_rise trig v(out) val=$&out_low td=$&rise_start rise=1 targ v(out) val=$&out_high td=$&rise_start rise=1
meas tran t_edge_fall trig v(out) val=$&out_high td=$&fall_start fall=1 targ v(out) val=$&out_low td=$&fall_start fall=1
if t_edge_rise > 0
  let rise_ps = t_edge_rise*1e12
  echo "rise_ps = $&rise_ps"
end
if t_edge_fall > 0
  let fall_ps = t_edge_fall*1e12
  echo "fall_ps = $&fall_ps"
end

* Output levels
* The high level is the lowest value from a fifth of a period after the output's
* rising crossing to a tenth of a period before its falling one, and the low
* level the highest value over the same part of the low half.
let t_out_rise = -1
let t_out_fall = -1
meas tran t_out_rise when v(out)=$&out_half rise=1 td=$&rise_start
meas tran t_out_fall when v(out)=$&out_half fall=1 td=$&fall_start
if t_out_rise > 0 and t_out_fall > 0
  let high_from = t_out_rise + period/5
  let high_to = t_out_fall - period/10
  let low_from = t_out_fall + period/5
  let low_to = t_out_fall + period/2 - period/10
  meas tran out_high_v min v(out) from=$&high_from to=$&high_to
  meas tran out_low_v max v(out) from=$&low_from to=$&low_to
  echo "out_high_v = $&out_high_v"
  echo "out_low_v = $&out_low_v"
end

* Supply current at 915 MHz
let i_vdrv = 1
let i_vdd = 1
meas tran i_vdrv avg i(Vdrv) from=$&rise_start to=$&average_end
meas tran i_vdd avg i(Vdd) from=$&rise_start to=$&average_end
if i_vdrv < 1
  let vdrv_current_ma = -i_vdrv*1e3
  echo "vdrv_current_ma = $&vdrv_current_ma"
end
if i_vdd < 1
  let vdd_current_ma = -i_vdd*1e3
  echo "vdd_current_ma = $&vdd_current_ma"
end

* Power-down leakage, vdd and vdrv summed
let i_pd_vdd = 1
let i_pd_vdrv = 1
meas tran i_pd_vdd avg i(Vdd_pd) from=20n to=30n
meas tran i_pd_vdrv avg i(Vdrv_pd) from=20n to=30n
if i_pd_vdd < 1 and i_pd_vdrv < 1
  let leakage_ua = -(i_pd_vdd + i_pd_vdrv)*1e6
  echo "leakage_ua = $&leakage_ua"
end

* Output with vdd lost, just before and 19 ns after
let v_loss_before = -1
let v_loss_after = -1
meas tran v_loss_before find v(out_loss) at=9.9n
meas tran v_loss_after find v(out_loss) at=29n
if v_loss_before > -1 and v_loss_after > -1
  echo "vdd_loss_before_v = $&v_loss_before"
  echo "vdd_loss_out_v = $&v_loss_after"
end

* Output with vdd sagging: the core supply at its last rising edge, and the
* output once vdd has reached zero
let t_sag_edge = -1
let v_sag_end = -1
meas tran t_sag_edge when v(out_sag)=$&out_half rise=last
meas tran v_sag_end find v(out_sag) at=31n
if t_sag_edge > 0 and v_sag_end > -1
  meas tran v_sag_edge find v(vdd_sag) at=$&t_sag_edge
  echo "vdd_sag_last_edge_v = $&v_sag_edge"
  echo "vdd_sag_out_v = $&v_sag_end"
end
.endc

.end
