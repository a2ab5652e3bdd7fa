* the core's drive and board: a copy of the driver's output stage, the vdrv decoupling and the network
* The bench supplies vdd_board and places the core between driven, gate, drain, vdrv and vss.

.include $ROOT/circuits/inswing_network.spice

.param freq=915e6
.param period={1/freq}
.param edge=100p
.param high_width=272p

* board supplies
Vvdrv vdrv_board 0 {vdrv}
Vvdrain vdrain_board 0 {vdrain}
Rrf rf_board 0 50

* a copy of the driver's output stage with its wire load, driving the pfet and nfet inputs
* together as in inswing_analog; its input is an ideal vdrv-level pulse, high for high_width,
* which sets the switch on-time near 40 % at tt
Vlast last vss pulse(0 {vdrv} 0.2n {edge} {edge} {high_width} {period})
XMFP driven last vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=10
XMFN driven last vss vss sky130_fd_pr__nfet_g5v0d10v5 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=5
Cw_out driven vss 40f

* on-chip vdrv decoupling as in inswing_analog
XCDRV vdrv vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=84

Xboard drain rf_in vdd vdrv vss vss_rx rf_board vdd_board vdrv_board vdrain_board out inswing_network
