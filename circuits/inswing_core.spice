* Class-E switch, last driver stage and shunt

.subckt inswing_core in_p in_n gate drain vdrv vss

* last stage, fan-out about 1.5 into the switch gate, pfet and nfet inputs apart for a
* break-before-make drive
XMP gate in_p vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 W=550 L=0.5 nf=50 ad=137.5 as=143 pd=575 ps=598 $ pfet three times the nfet for equal edges
XMN gate in_n vss vss sky130_fd_pr__nfet_g5v0d10v5 W=184 L=0.5 nf=16 ad=46 as=51.75 pd=192 ps=216

* switch
XMSW drain gate vss vss sky130_fd_pr__nfet_g5v0d10v5 W=500 L=0.5 nf=50 ad=125 as=130 pd=525 ps=546 m=2 $ 1 mm, R_on 2.2 ohm at tt, in halves because one model bin stops at 1 mm

* shunt, so that the total with the switch's 0.43 pF and the drawn drain wiring's 0.49 pF is 6 pF
XCSH drain vss sky130_fd_pr__cap_mim_m3_1 W=50.4 L=50.4 $ 5.1 pF

.ends inswing_core
