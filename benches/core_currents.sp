inswing core_currents: the core's drain, vss, vdrv and gate currents at 915 MHz, for the layout's current-density budget (run with --schematic)

.include $ROOT/benches/core_drive.inc

.csparam freq={freq}

* core supply
Vvdd vdd_board 0 {vdd}

* Device currents are read by instance name, which only the schematic netlist keeps, and the
* port currents through zero-volt sources
Xcore driven driven gate drain_core vdrv_core vss_core inswing_core
Vprobe_drain drain drain_core 0
Vprobe_vdrv vdrv vdrv_core 0
Vprobe_vss vss_core vss 0

.control
set num_threads=1
save i(Vprobe_drain) i(Vprobe_vdrv) i(Vprobe_vss) @m.xcore.xmsw.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xcore.xmp.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xcore.xmn.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 4p 120n 80n 4p

* last 20 whole cycles
let stop = 120e-9
let start = stop - 20/freq

* path currents, each positive in its usual direction: into the drain and vdrv pins, out of vss,
* from the last stage into the switch gate, and through the shunt from the drain
let drain = i(Vprobe_drain)
let vdrv_pin = i(Vprobe_vdrv)
let vss_pin = i(Vprobe_vss)
let switch = @m.xcore.xmsw.msky130_fd_pr__nfet_g5v0d10v5[id]
let gate = @m.xcore.xmp.msky130_fd_pr__pfet_g5v0d10v5[id] - @m.xcore.xmn.msky130_fd_pr__nfet_g5v0d10v5[id]
let shunt = drain - switch
meas tran drain_avg avg drain from=$&start to=$&stop
meas tran drain_rms rms drain from=$&start to=$&stop
meas tran drain_high max drain from=$&start to=$&stop
meas tran drain_low min drain from=$&start to=$&stop
meas tran vdrv_pin_avg avg vdrv_pin from=$&start to=$&stop
meas tran vdrv_pin_rms rms vdrv_pin from=$&start to=$&stop
meas tran vdrv_pin_high max vdrv_pin from=$&start to=$&stop
meas tran vdrv_pin_low min vdrv_pin from=$&start to=$&stop
meas tran vss_pin_avg avg vss_pin from=$&start to=$&stop
meas tran vss_pin_rms rms vss_pin from=$&start to=$&stop
meas tran vss_pin_high max vss_pin from=$&start to=$&stop
meas tran vss_pin_low min vss_pin from=$&start to=$&stop
meas tran switch_avg avg switch from=$&start to=$&stop
meas tran switch_rms rms switch from=$&start to=$&stop
meas tran switch_high max switch from=$&start to=$&stop
meas tran switch_low min switch from=$&start to=$&stop
meas tran gate_avg avg gate from=$&start to=$&stop
meas tran gate_rms rms gate from=$&start to=$&stop
meas tran gate_high max gate from=$&start to=$&stop
meas tran gate_low min gate from=$&start to=$&stop
meas tran shunt_avg avg shunt from=$&start to=$&stop
meas tran shunt_rms rms shunt from=$&start to=$&stop
meas tran shunt_high max shunt from=$&start to=$&stop
meas tran shunt_low min shunt from=$&start to=$&stop

let drain_avg_ma = 1e3*drain_avg
let drain_rms_ma = 1e3*drain_rms
let drain_peak_ma = 1e3*max(abs(drain_high), abs(drain_low))
let vdrv_pin_avg_ma = 1e3*vdrv_pin_avg
let vdrv_pin_rms_ma = 1e3*vdrv_pin_rms
let vdrv_pin_peak_ma = 1e3*max(abs(vdrv_pin_high), abs(vdrv_pin_low))
let vss_pin_avg_ma = 1e3*vss_pin_avg
let vss_pin_rms_ma = 1e3*vss_pin_rms
let vss_pin_peak_ma = 1e3*max(abs(vss_pin_high), abs(vss_pin_low))
let switch_avg_ma = 1e3*switch_avg
let switch_rms_ma = 1e3*switch_rms
let switch_peak_ma = 1e3*max(abs(switch_high), abs(switch_low))
let gate_avg_ma = 1e3*gate_avg
let gate_rms_ma = 1e3*gate_rms
let gate_peak_ma = 1e3*max(abs(gate_high), abs(gate_low))
let shunt_avg_ma = 1e3*shunt_avg
let shunt_rms_ma = 1e3*shunt_rms
let shunt_peak_ma = 1e3*max(abs(shunt_high), abs(shunt_low))
echo "drain_avg_ma = $&drain_avg_ma"
echo "drain_rms_ma = $&drain_rms_ma"
echo "drain_peak_ma = $&drain_peak_ma"
echo "vdrv_pin_avg_ma = $&vdrv_pin_avg_ma"
echo "vdrv_pin_rms_ma = $&vdrv_pin_rms_ma"
echo "vdrv_pin_peak_ma = $&vdrv_pin_peak_ma"
echo "vss_pin_avg_ma = $&vss_pin_avg_ma"
echo "vss_pin_rms_ma = $&vss_pin_rms_ma"
echo "vss_pin_peak_ma = $&vss_pin_peak_ma"
echo "switch_avg_ma = $&switch_avg_ma"
echo "switch_rms_ma = $&switch_rms_ma"
echo "switch_peak_ma = $&switch_peak_ma"
echo "gate_avg_ma = $&gate_avg_ma"
echo "gate_rms_ma = $&gate_rms_ma"
echo "gate_peak_ma = $&gate_peak_ma"
echo "shunt_avg_ma = $&shunt_avg_ma"
echo "shunt_rms_ma = $&shunt_rms_ma"
echo "shunt_peak_ma = $&shunt_peak_ma"
.endc

.end
