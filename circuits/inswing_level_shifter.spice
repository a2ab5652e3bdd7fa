* inswing level shifter, vdd carrier in, vdrv carrier out

* Each output edge has its own pull-down pulse. At a rising edge of in a cascoded
* stack pulls rise_b low and Mout_up charges out; at a falling edge another stack
* pulls fall_b low and Mout_down discharges out. The new output level ends each
* pulse (through out_b for the rise, out for the fall), so no pull-up ever fights
* a pull-down and both edges complete well inside a quarter period at 1.62 V.
* A small latch holds out between pulses. Its resistor pulls latch_a to vdrv once
* vdd is gone, which turns out low.
* Every device has one finger. With nf above 1 this ngspice picks the model bin
* by total width but evaluates it per finger.

.subckt inswing_level_shifter in in_b out vdd vdrv vss

* Input buffers
* Both edges start from the same first inverter, so the input slope moves rise and
* fall alike. The second pfet is hvt because it is off in power-down, and the first
* is hvt as well so that each edge path holds one hvt rising edge over the corners.
XMin_b_p in_b_local in vdd vdd sky130_fd_pr__pfet_01v8_hvt W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMin_b_n in_b_local in vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMin_p in_local in_b_local vdd vdd sky130_fd_pr__pfet_01v8_hvt W=12.5 L=0.15 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ sets the rise delay against the fall
XMin_n in_local in_b_local vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMdummy vss in_b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in_b is not needed, this keeps a load on the receiver's out_b

* Rising edge
XMrise_in rise_mid in_local rise_foot vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMrise_casc rise_b vdd rise_mid vss sky130_fd_pr__nfet_g5v0d10v5 W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ gate at vdd, sets the pull-down current
* The done switch sits at the foot so that rise_b never shares charge with the
* discharged stack when the pulse ends.
XMrise_done rise_foot out_b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMrise_reset rise_b out_b vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrise_keep rise_b out vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, holds rise_b up while out is low
XMout_up out rise_b vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ rise 10 to 90 % under 200 ps at ss_hot

* Falling edge
XMfall_in fall_mid in_b_local fall_foot vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMfall_casc fall_b vdd fall_mid vss sky130_fd_pr__nfet_g5v0d10v5 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ gate at vdd
XMfall_done fall_foot out vss vss sky130_fd_pr__nfet_g5v0d10v5 W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMfall_reset fall_b out vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMfall_keep fall_b out_b vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, holds fall_b up while out is high
XMfall_p fall fall_b vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMfall_n fall fall_b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMout_down out fall vss vss sky130_fd_pr__nfet_g5v0d10v5 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Pulse ends
XMout_b_p out_b out vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMout_b_n out_b out vss vss sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* State latch and output keepers
XMstate_a_in state_a_mid in_local vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMstate_a_casc latch_a vdd state_a_mid vss sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMstate_b_in state_b_mid in_b_local vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMstate_b_casc latch_b vdd state_b_mid vss sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMstate_a_load latch_a latch_b vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMstate_b_load latch_b latch_a vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRfail vdrv latch_a vss sky130_fd_pr__res_high_po W=0.35 L=100 $ about 90 kohm, flips the latch to out low within 10 ns of vdd loss
XMhold_up out latch_a vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhold_down out latch_a vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Estimated wire loads
Cwire_in_local in_local vss 2f
Cwire_in_b_local in_b_local vss 2f
Cwire_rise rise_b vss 2f
Cwire_fall_b fall_b vss 2f
Cwire_fall fall vss 2f
Cwire_out_b out_b vss 2f
Cwire_a latch_a vss 1f
Cwire_b latch_b vss 1f

.ends inswing_level_shifter
