* inswing_receiver: self-biased carrier squarer with a whole-pulse carrier gate

.subckt inswing_receiver rf_in out out_b receiver_on shifter_on vdd vss

* power switch
xsleep_p sleep receiver_on vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the header off
xsleep_n sleep receiver_on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the wide header on quickly
xheader vdd_rx sleep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 nf=24 ad=69.6 as=69.6 pd=493.9 ps=493.9 $ under 40 mV mean drop, picoamps when off
xrail_clamp vdd_rx sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the switched rail at vss

* input coupling and bias
xcouple rf_in sense sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, passes about 90 % of the carrier
xfeedback sense amp vss sky130_fd_pr__res_high_po w=0.69 l=20 $ 10 kohm, loop crosses unity near 200 MHz at tt

* self-biased inverter
xbias_p amp sense vdd_rx vdd_rx sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ lvt keeps the trip point steady over temperature
xbias_n amp sense vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ trip above vdd/2, so sense sits 30 to 45 mV below it under the carrier

* squaring inverters
* A lost carrier leaves sense frozen near its level under the carrier, which is below the
* trip point, so amp relaxes from above. The squarer trips below the bias point and the
* chain inverts once more, so that state and the rest state both give out low.
xsquare_p square amp vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trip 90 to 160 mV below the bias point, so square rests low
xsquare_n square amp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmid_p mid square vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sets out duty to 50 % at tt
xmid_n mid square vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xclock_p clock mid vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xclock_n clock mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sized for the fan-out of the gate logic
xclock_clamp clock sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeps clock low when the rail is off

* carrier gate latches
* The front latch samples shifter_on while the carrier is high and the gate latch passes it on
* while the carrier is low, so enable moves only just after a falling edge and has half a
* period to settle. A single latch open for the whole low phase can let enable rise after
* the carrier does and cut a pulse short.
xclock_b_p clock_b clock vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ latch clock
xclock_b_n clock_b clock vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ latch clock
xshifter_b_p shifter_b shifter_on vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ front latch input
xshifter_b_n shifter_b shifter_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ front latch input

* front latch, open while the carrier is high
xfront_pass_p shifter_b clock_b front vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum pass gate
xfront_pass_n shifter_b clock front vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum pass gate
xfront_q_p1 front_pull front vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ regenerates a late sample quickly
xfront_q_p2 front_q sleep front_pull vdd sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ regenerates a late sample quickly
xfront_q_n1 front_q front vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ regenerates a late sample quickly
xfront_q_n2 front_q sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset only
xfront_hold_p1 front_hold_p front_q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ keeper, off while the latch is open
xfront_hold_p2 front clock front_hold_p vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ keeper, off while the latch is open
xfront_hold_n2 front clock_b front_hold_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, off while the latch is open
xfront_hold_n1 front_hold_n front_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, off while the latch is open

* gate latch, open while the carrier is low
xgate_pass_p front_q clock gate vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum pass gate
xgate_pass_n front_q clock_b gate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum pass gate
xenable_b_p1 enable_b gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the out_b stack pull-up
xenable_b_p2 enable_b receiver_on vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ reset only
xenable_b_n1 enable_b gate enable_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, 1 um effective
xenable_b_n2 enable_stack receiver_on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, 1 um effective
xgate_hold_p1 gate_hold_p enable_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ keeper, off while the latch is open
xgate_hold_p2 gate clock_b gate_hold_p vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ keeper, off while the latch is open
xgate_hold_n2 gate clock gate_hold_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, off while the latch is open
xgate_hold_n1 gate_hold_n enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, off while the latch is open
xenable_p enable enable_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the out stack pull-down
xenable_n enable enable_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the out stack pull-down

* carrier gate, true side
* The out inverter sits on the switched rail, so its standard-Vt pull-up leaks nothing in power-down.
xout_nand_p1 out_n clock vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ rise matched to the series pull-down
xout_nand_p2 out_n enable vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static, holds out low while disabled
xout_nand_n1 out_n clock out_stack vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair, 1.5 um effective
xout_nand_n2 out_stack enable vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair, 1.5 um effective
xout_p out out_n vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives the level shifter input
xout_n out out_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the level shifter input

* carrier gate, complement side
* Only the enable_b pull-up is high-Vt, as it is the one device of this side that is off in power-down.
xout_b_nor_p1 out_b_stack enable_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ static, wide to keep the stack fast
xout_b_nor_p2 out_b_n mid out_b_stack vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ aligns the out_b fall with the out rise
xout_b_nor_n1 out_b_n mid vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sets out_b duty to 50 % at tt
xout_b_nor_n2 out_b_n enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
xout_b_p out_b out_b_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the level shifter input
xout_b_n out_b out_b_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the level shifter input

* estimated wire loads
csense sense vss 5f $ estimated wire load
camp amp vss 5f $ estimated wire load
cclock clock vss 5f $ estimated wire load
cmid mid vss 3f $ estimated wire load
cout out vss 10f $ estimated wire load
cout_b out_b vss 10f $ estimated wire load

.ends inswing_receiver
