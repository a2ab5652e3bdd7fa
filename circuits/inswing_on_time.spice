* On-time loop: the switch gate averaged and held at a share of vdrv

.subckt inswing_on_time sense carrier carrier_b cut hold_b closed enable enable_b control floor vdrv vss

* reference and start taps, on only while enabled
XMDT divider_top enable_b vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRDA divider_top reference vss sky130_fd_pr__res_high_po W=1.41 L=102
XRDB reference start vss sky130_fd_pr__res_high_po W=1.41 L=42.2 $ with XRDA and XMDT 37.8 % of vdrv at the reference
XRDC start vss vss sky130_fd_pr__res_high_po W=1.41 L=19.7 $ and 12 % at the start tap, under the control's balance even at ss_cold
XCRF reference vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* gate sliced near the switch's turn-on level, so the average follows the on-time at 1 V, not the gate's edges
XMG1P sense_b sense vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=4.8 L=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMG1N sense_b sense vss vss sky130_fd_pr__nfet_g5v0d10v5 W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ strong pull-down puts the threshold near 1 V
XMG2P sliced sense_b vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=1.2 L=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMG2N sliced sense_b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=3.5 L=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58

* on-time average, tied to the reference while the loop is frozen
XRF sliced filter_in vss sky130_fd_pr__res_high_po W=0.35 L=54 $ 50 kohm, with 200 fF an average over 11 ns
XMFI filter_in run average vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCF average vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XMFT average frozen reference vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail bias, about 20 uA
XMBP bias bias vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRB bias bias_foot vss sky130_fd_pr__res_high_po W=0.35 L=108 $ 100 kohm
XMBS bias_foot enable vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* transconductor, degenerated for a wide input range; its tail is off while frozen, so the integrator holds
XMTL tail_source bias vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTS tail frozen tail_source vdrv sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRSA tail source_a vss sky130_fd_pr__res_high_po W=0.35 L=20 $ 20 kohm
XRSB tail source_b vss sky130_fd_pr__res_high_po W=0.35 L=20
XMPA mirror reference source_a source_a sky130_fd_pr__pfet_g5v0d10v5 W=24 L=1.2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ own well, for headroom at 3.0 V
XMPB control average source_b source_b sky130_fd_pr__pfet_g5v0d10v5 W=24 L=1.2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNA mirror mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 W=6 L=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ low overdrive, so control can sit near 0.3 V at ss_cold
XMNB control mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 W=6 L=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* integrator, with a zero on the average's pole
XRZ control integrator vss sky130_fd_pr__res_high_po W=0.35 L=30 $ with XCI a zero a little below the average's pole
XCI integrator vss sky130_fd_pr__cap_mim_m3_1 W=15.3 L=15.3 $ with the degeneration resistors sets the crossover, which moves with the res and MIM corners
XMPS integrator started_b start vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds control below its settled value, on the short side, until the loop starts

* windup guard: while running, a few cycles without a cut pull the integrator down faster than
* the transconductor can raise it, so the loop never asks for an on-phase that the carrier would end
XMAW1 integrator guard_on guard vss sky130_fd_pr__nfet_g5v0d10v5 W=1.2 L=2.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMAW2 guard run vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The guard is switched through a buffer with a threshold near vdrv/2. Between narrow cuts quiet_cut
* rests near 1 V at ss_hot with low passives, and a guard gate at that level bled the integrator.
XMGT1P quiet_cut_b quiet_cut quiet_supply vdrv sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGT1N quiet_cut_b quiet_cut vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2 ad=0.21 as=0.21 pd=1.8 ps=1.8 $ weak, so the threshold sits high
XMGT2P guard_on quiet_cut_b quiet_supply vdrv sky130_fd_pr__pfet_g5v0d10v5 W=1.2 L=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMGT2N guard_on quiet_cut_b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.6 L=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78

* floor bias: a replica of the timer's current source
XMPE preset_top enable_b vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD floor floor preset_top vdrv sky130_fd_pr__pfet_g5v0d10v5 W=2.25 L=1.2 ad=0.652 as=0.652 pd=5.08 ps=5.08
XRP floor vss vss sky130_fd_pr__res_high_po W=0.35 L=57
XCFL floor vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ absorbs the kick from the timer's switching

* carrier detector: each quiet node rises within a few ns once its phase of the carrier stops coming,
* so a carrier stuck at either level counts as lost; its supply is switched because the carrier rests low
XMQE quiet_supply enable_b vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRQH quiet_supply quiet_high vss sky130_fd_pr__res_high_po W=0.35 L=215 $ 200 kohm
XMQH quiet_high carrier vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1.2 L=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XCQH quiet_high vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XRQL quiet_supply quiet_low vss sky130_fd_pr__res_high_po W=0.35 L=215
XMQL quiet_low carrier_b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1.2 L=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XCQL quiet_low vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XRQC quiet_supply quiet_cut vss sky130_fd_pr__res_high_po W=0.35 L=215
XMQC quiet_cut cut vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCQC quiet_cut vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XMSP1 seen_top quiet_high vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=1.2 L=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMSP2 seen quiet_low seen_top vdrv sky130_fd_pr__pfet_g5v0d10v5 W=1.2 L=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMSN1 seen quiet_high vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.6 L=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMSN2 seen quiet_low vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.6 L=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78

* started latch: set by the carrier once the floor bias has had 11 ns to settle, cleared in power-down
XREL enable enable_rc vss sky130_fd_pr__res_high_po W=0.35 L=108 $ 100 kohm
XCEL enable_rc vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9 $ with XREL 16 ns, so set 11 ns after enable
XMEL1P enable_late_b enable_rc vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=1.2 L=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMEL1N enable_late_b enable_rc vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.6 L=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMEL2P enable_late enable_late_b vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=1.2 L=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMEL2N enable_late enable_late_b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.6 L=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMLA1P started_top enable_b vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=1.2 L=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMLA2P started started_b started_top vdrv sky130_fd_pr__pfet_g5v0d10v5 W=1.2 L=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMLA1N started enable_b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.6 L=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMLA2N started started_b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.6 L=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMLB1P started_b_top seen vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=1.2 L=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMLB3P started_b_top enable_late vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=1.2 L=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMLB2P started_b started started_b_top vdrv sky130_fd_pr__pfet_g5v0d10v5 W=1.2 L=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMLB1N started_b seen set_stack vss sky130_fd_pr__nfet_g5v0d10v5 W=1.2 L=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMLB3N set_stack enable_late vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1.2 L=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMLB2N started_b started vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.6 L=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78

* run once started, with the carrier seen, hold released and the last gate open
XMOP open closed vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=1.2 L=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMON open closed vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.6 L=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMR1P frozen seen vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=1.2 L=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMR2P frozen hold_b vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=1.2 L=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMR3P frozen started vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=1.2 L=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMR4P frozen open vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=1.2 L=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMR1N frozen seen run_1 vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2N run_1 hold_b run_2 vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR3N run_2 started run_3 vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR4N run_3 open vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRIP run frozen vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=1.2 L=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMRIN run frozen vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.6 L=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78

* estimated wire loads
Cw_control control vss 5f
Cw_average average vss 3f

.ends inswing_on_time
