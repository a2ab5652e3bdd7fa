* inswing analog top: receiver, level shifter, driver, clamp and core with decoupling

.subckt inswing_analog rf_in drain receiver_on shifter_on driver_on clamp_off vdd vdrv vss vss_rx

* carrier chain
Xreceiver rf_in carrier carrier_b receiver_on shifter_on vdd vss_rx inswing_receiver
Xshifter carrier carrier_b shifted vdd vdrv vss inswing_level_shifter
Xdriver shifted driver_on hold gate driven vdrv vss inswing_driver
Xclamp clamp_off gate hold vdrv vss inswing_clamp
Xcore driven driven gate drain vdrv vss inswing_core

* decoupling, 151 pF on vdrv and 22 pF on vdd
* vdd is decoupled to the receiver's quiet ground, so the switch current's bounce on vss does not reach the receiver's supply
XCDRV vdrv vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=84
XCDD vdd vss_rx sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=12

* estimated wire loads between blocks
Cw_carrier carrier vss 10f
Cw_carrier_b carrier_b vss 10f
Cw_shifted shifted vss 15f
Cw_hold hold vss 20f

.ends inswing_analog
