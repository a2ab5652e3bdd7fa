* inswing on its board: drain and driver supplies, amplifier and network
* The bench supplies vdd_board, drives the four enables and feeds rf_board.

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/inswing_analog.spice
.include $ROOT/circuits/inswing_network.spice

* board supplies
Vvdrv vdrv_board 0 {vdrv}
Vvdrain vdrain_board 0 {vdrain}

* amplifier and board
Xpa rf_in drain receiver_on shifter_on driver_on clamp_off vdd vdrv vss vss_rx inswing_analog
Xboard drain rf_in vdd vdrv vss vss_rx rf_board vdd_board vdrv_board vdrain_board out inswing_network
