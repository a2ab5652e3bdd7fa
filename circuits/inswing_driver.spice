* Tapered driver with its two whole-pulse carrier gates, on-phase timer and on-time limit

.subckt inswing_driver in driver_on hold sense out vdrv vss

* fail-safe enable, high through 200 kohm unless driver_on is driven
XRFS vdrv enable_b vss sky130_fd_pr__res_high_po W=0.35 L=215 $ 200 kohm, 16 uA only while enabled
XMFS enable_b driver_on vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=1 as=1 pd=5 ps=5
XMEP enable enable_b vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=1 as=1 pd=5 ps=5
XMEN enable enable_b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.5 as=0.5 pd=3 ps=3

* carrier squared, and inverted for the latch clocks
XMIP in_b in vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=12 L=0.5 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ the level shifter's load, unchanged
XMIN in_b in vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMSP in_sharp in_b vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSN in_sharp in_b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* first carrier gate: latch open while the carrier is low
XMT1N first_store in_b enable vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMT1P first_store in_sharp enable vdrv sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMQ1P first_open_b first_store vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMQ1N first_open_b first_store vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.25 as=0.25 pd=2 ps=2
XMK1P first_store first_open_b vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 ad=0.21 as=0.21 pd=1.8 ps=1.8 $ weak keeper
XMK1N first_store first_open_b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2 ad=0.21 as=0.21 pd=1.8 ps=1.8
XMO1P first_open first_open_b vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMO1N first_open first_open_b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.25 as=0.25 pd=2 ps=2

* on-phase timer: a ramp charged from the carrier's rising edge at a current set by the on-time loop
XMDC ramp_top control vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=6.3 L=1.2 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ far above threshold over the loop's range, so the on-phase follows control smoothly
XMDF ramp_top floor vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=11.7 L=1.2 ad=3.393 as=3.393 pd=23.98 ps=23.98 $ a fixed share of the preset current, so the longest on-phase stays short of the limit
XMDS ramp in_b ramp_top vdrv sky130_fd_pr__pfet_g5v0d10v5 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMDR ramp in_b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clears the ramp in each low phase
XCD ramp vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XMTVP timer_live ramp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTVN timer_live ramp vss vss sky130_fd_pr__nfet_g5v0d10v5 W=3.5 L=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ low threshold, so the early and steady part of the ramp sets the time

* nand3 of carrier, first gate and timer: the on-phase ends when the timer runs out
XMA1P gated_b in_sharp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA2P gated_b first_open vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA3P gated_b timer_live vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA1N gated_b in_sharp stack_1 vss sky130_fd_pr__nfet_g5v0d10v5 W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ starting input nearest the output
XMA2N stack_1 timer_live stack_2 vss sky130_fd_pr__nfet_g5v0d10v5 W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMA3N stack_2 first_open vss vss sky130_fd_pr__nfet_g5v0d10v5 W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMBP carrier gated_b vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMBN carrier gated_b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cut: high while the carrier is high but the timer has run out, so the timer, not the carrier, ended the on-phase
* The carrier is taken from in_sharp, as the nand3 sees it, through one more inverter. Taken from
* in_b it fell 150 ps before the nand3's own input at ss_hot, so the windup guard held the timer
* back from the carrier's end and the on-phase stayed short at 960 MHz.
XMLBP in_late_b in_sharp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMLBN in_late_b in_sharp vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMU1P cut_top in_late_b vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU2P cut timer_live cut_top vdrv sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU1N cut in_late_b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1.2 L=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMU2N cut timer_live vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1.2 L=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98

* on-time limit
Xlimit carrier control floor expired vdrv vss inswing_limit

* hold, and hold delayed through a 100 kohm and 50 fF RC for the forced clear
XMH1P hold_b hold vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMH1N hold_b hold vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.25 as=0.25 pd=2 ps=2
XRHD hold_b hold_rc vss sky130_fd_pr__res_high_po W=0.35 L=108 $ 100 kohm
XCHD hold_rc vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 50 fF
XMH2P hold_late hold_rc vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMH2N hold_late hold_rc vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.25 as=0.25 pd=2 ps=2

* release only once hold and its delayed copy are both low, so the clear never fights the latch
XMR1P release_mid hold vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=1 as=1 pd=5 ps=5
XMR2P release hold_late release_mid vdrv sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=1 as=1 pd=5 ps=5
XMR1N release hold vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.25 as=0.25 pd=2 ps=2
XMR2N release hold_late vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.25 as=0.25 pd=2 ps=2

* second carrier gate: latch open while the carrier is low, cleared by the delayed hold
XMT2N last_store gated_b release vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2P last_store carrier release vdrv sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ loads within a short low phase against the keeper
XMCL last_store hold_late vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=1 as=1 pd=5 ps=5 $ overrides the keeper with the carrier stuck high
XMQ2P last_open_b last_store vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMQ2N last_open_b last_store vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.25 as=0.25 pd=2 ps=2
XMK2P last_store last_open_b vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 ad=0.21 as=0.21 pd=1.8 ps=1.8 $ weak keeper
XMK2N last_store last_open_b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2 ad=0.21 as=0.21 pd=1.8 ps=1.8

* pass while the last gate is open and the limit has not run out
XMS1P pass_top last_open_b vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMS2P pass expired pass_top vdrv sky130_fd_pr__pfet_g5v0d10v5 W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMS1N pass last_open_b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2N pass expired vss vss sky130_fd_pr__nfet_g5v0d10v5 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* nand2 of carrier and pass: the last carrier gate
XMG1P last_b carrier vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=36 L=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMG2P last_b pass vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=36 L=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMG1N last_b carrier stack_3 vss sky130_fd_pr__nfet_g5v0d10v5 W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ starting input nearest the output
XMG2N stack_3 pass vss vss sky130_fd_pr__nfet_g5v0d10v5 W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* taper into the core's last stage
XMEP1 last last_b vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=21 L=0.5 ad=6.09 as=6.09 pd=42.58 ps=42.58 m=4
XMEN1 last last_b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=28 L=0.5 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMFP out last vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=10 $ fan-out about 3 into the core's last stage
XMFN out last vss vss sky130_fd_pr__nfet_g5v0d10v5 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=5

* on-time loop
Xloop sense in_sharp in_b cut hold_b last_open_b enable enable_b control floor vdrv vss inswing_on_time

* estimated wire loads
Cw_carrier carrier vss 10f
Cw_last last vss 20f
Cw_out out vss 40f
Cw_sense sense vss 10f

.ends inswing_driver
