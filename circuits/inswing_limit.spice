* On-time limit: a copy of the on-phase timer's ramp, started by each rising edge of the carrier

.subckt inswing_limit carrier control floor expired vdrv vss

* carrier inverted, with a high threshold
* The carrier's falling edge takes about 300 ps, so the ramp is stopped as soon as the carrier
* leaves vdrv. With a mid-level threshold it kept charging and tripped after every normal pulse.
XMIP carrier_b carrier vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMIN carrier_b carrier vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ramp from the loop's control and floor
XMRC ramp_top control vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=3.15 L=1.2 ad=0.914 as=0.914 pd=6.88 ps=6.88 $ half of XMDC, so control near vdrv lengthens the limit less than the on-phase
XMRF ramp_top floor vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=11.7 L=1.2 ad=3.393 as=3.393 pd=23.98 ps=23.98 $ as XMDF
XMRS ramp carrier_b ramp_top vdrv sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRR ramp carrier_b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clears the ramp within a short low phase
XCR ramp vss sky130_fd_pr__cap_mim_m3_1 W=4.2 L=4.2 $ idle after the longest normal pulse at 860 MHz at ff_cold

* threshold as the timer's
XMTP limit_live ramp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTN limit_live ramp vss vss sky130_fd_pr__nfet_g5v0d10v5 W=3.5 L=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58

* output into the pass gate
XMYP expired limit_live vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fast edge into 40 um of pass gate
XMYN expired limit_live vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends inswing_limit
