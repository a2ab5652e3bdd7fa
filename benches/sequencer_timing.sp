inswing sequencer wake-up and shut-down timing, RTL and gate level

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/sequencer_cosim.inc
.include $ROOT/build/inswing_sequencer_gates.spice

.param period=31.25n
.param edge=200p

* Supplies
* The gate-level sequencer has a supply of its own so that its idle current
* can be read without the bench's buffers.
vbench vdd_bench 0 {vdd}
vgates vdd_gates 0 {vdd}

* Clock, first rising edge at 5 ns
vclock clock_source 0 pulse(0 {vdd} 5n {edge} {edge} {period/2-edge} {period})
rclock clock_source clock_in 1k
xclock clock_in 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__clkbuf_2
cclk clk 0 10f $ estimated wire load

* Reset, released asynchronously at 20 ns
vreset reset_source 0 pwl(0 0 20n 0 {20n+edge} {vdd})
rreset reset_source rst_n 1k
crst_n rst_n 0 5f $ estimated wire load

* Enable, launched on clock edges 2 (67.5 ns) and 9 (286.25 ns)
* The launch must not come before edge 2, because the two-clock reset synchroniser
* holds the register clear through edge 2 and an earlier enable starts a clock late.
* The flip-flop's D moves half a period ahead of each launch edge.
.param launch_on={5n+2*period}
.param launch_off={5n+9*period}
venable_d enable_source 0 pwl(0 0 {launch_on-period/2} 0 {launch_on-period/2+edge} {vdd}
+ {launch_off-period/2} {vdd} {launch_off-period/2+edge} 0)
renable_d enable_source enable_d 1k
xlaunch clk enable_d 0 0 vdd_bench vdd_bench enable sky130_fd_sc_hd__dfxtp_1
cenable enable 0 5f $ estimated wire load

* RTL sequencer
xrtl clk rst_n enable receiver_on shifter_on driver_on clamp_off ready vdd_bench 0
+ inswing_sequencer_cosim

* Gate-level sequencer
xgates clk rst_n enable gate_receiver_on gate_shifter_on gate_driver_on gate_clamp_off gate_ready
+ vdd_gates 0 inswing_sequencer_gates
cgate_receiver gate_receiver_on 0 5f $ estimated wire load
cgate_shifter gate_shifter_on 0 5f $ estimated wire load
cgate_driver gate_driver_on 0 5f $ estimated wire load
cgate_clamp gate_clamp_off 0 5f $ estimated wire load
cgate_ready gate_ready 0 5f $ estimated wire load

.control
set num_threads=1
save clk receiver_on shifter_on driver_on clamp_off ready
+ gate_receiver_on gate_shifter_on gate_driver_on gate_clamp_off gate_ready
+ vdd_bench i(vgates)
* Step limit of 400 ps, twice the input edges. The truncation error still cuts
* every switching edge finer, so only the quiet stretches take longer steps.
tran 10p 706.25n 0 400p

meas tran t_supply find v(vdd_bench) at=1n
let half = t_supply/2
let period = 31.25e-9
let window = 2e-9

* Launch edges at the sequencer's clock pin
meas tran t_on_edge when v(clk)=$&half rise=3
meas tran t_off_edge when v(clk)=$&half rise=10

* Edge times and checks
* Every output must cross half the supply exactly twice. The count is taken
* from the saved waveform first, so a measure is only asked for edges that
* exist and no failed measure can leave an old value behind.
compose rise_step values 1 2 3 4 4 1 2 3 4 4
compose fall_step values 4 3 2 1 1 4 3 2 1 1
compose gate_level values 0 0 0 0 0 1 1 1 1 1
set rise_suffix = _rise_ns
set fall_suffix = _fall_ns
let rtl_sequence_errors = 0
let gate_sequence_errors = 0
let index = 0
foreach node receiver_on shifter_on driver_on clamp_off ready gate_receiver_on gate_shifter_on gate_driver_on gate_clamp_off gate_ready
  let above = v($node) gt half
  let points = length(above)
  let flips = above[1,points-1] - above[0,points-2]
  let crossings = mean(abs(flips))*length(flips)
  let errors = 0
  if abs(crossings - 2) lt 0.5
    meas tran t_rise when v($node)=$&half rise=1
    meas tran t_fall when v($node)=$&half fall=1
    let rise_ns = (t_rise - t_on_edge)*1e9
    let fall_ns = (t_fall - t_off_edge)*1e9
    echo $node$rise_suffix = $&rise_ns
    echo $node$fall_suffix = $&fall_ns
    if abs(t_rise - t_on_edge - rise_step[index]*period) gt window
      let errors = errors + 1
    end
    if abs(t_fall - t_off_edge - fall_step[index]*period) gt window
      let errors = errors + 1
    end
  else
    echo $node switched $&crossings times
    let errors = 2
  end
  let gate_sequence_errors = gate_sequence_errors + errors*gate_level[index]
  let rtl_sequence_errors = rtl_sequence_errors + errors*(1 - gate_level[index])
  let index = index + 1
end
let sequence_errors = rtl_sequence_errors + gate_sequence_errors
echo "rtl_sequence_errors = $&rtl_sequence_errors"
echo "gate_sequence_errors = $&gate_sequence_errors"
echo "sequence_errors = $&sequence_errors"

* Idle current of the gate-level sequencer over the last 200 ns
* The window starts 220 ns after the withdrawal edge. It is not a whole number
* of clocks, so a window at another phase reads up to 0.02 uA more.
meas tran t_idle_current avg i(vgates) from=506.25n to=706.25n
let idle_current_ua = -t_idle_current*1e6
echo "idle_current_ua = $&idle_current_ua"
.endc

.end
