* driver, clamp and core on the board, without the receiver and level shifter
* The bench supplies vdd_board and drives carrier, the driver's input, at vdrv level.

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/inswing_network.spice

* board supplies and network
Vvdrv vdrv_board 0 {vdrv}
Vvdrain vdrain_board 0 {vdrain}
Xboard drain rf_in vdd vdrv vss vss_rx rf_in vdd_board vdrv_board vdrain_board out inswing_network
Rrf_in rf_in 0 50
Rvss_rx vss_rx 0 1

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
