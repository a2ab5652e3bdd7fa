* Board around the die: bond wires, dc feed, output ladder and 50 ohm load

.subckt inswing_network drain rf_in vdd vdrv vss vss_rx rf_board vdd_board vdrv_board vdrain_board out

* bond wires, series R for Q 40 at 915 MHz
Lbond_drain drain drain_bond 1n
Rbond_drain drain_bond pad 0.144
Lbond_rf rf_in rf_bond 1n
Rbond_rf rf_bond rf_board 0.144
Lbond_vdd vdd vdd_bond 1n
Rbond_vdd vdd_bond vdd_board 0.144
Lbond_vdrv vdrv vdrv_bond 1n
Rbond_vdrv vdrv_bond vdrv_board 0.144
* four down-bonds in parallel on vss
Lbond_vss vss vss_bond 0.25n
Rbond_vss vss_bond 0 0.036
* receiver ground, bonded apart and returned with the RF input
Lbond_vss_rx vss_rx vss_rx_bond 1n
Rbond_vss_rx vss_rx_bond 0 0.144

* dc feed, 16.8 nH with the bond wire (K_L of the design set)
Lfeed pad feed_mid 15.81n
Rfeed feed_mid vdrain_board 2.272

* ladder from sizing/operating_point.py --capacitance 5e-12 --ron 1.85, drain impedance flat to 0.7 % over the band
L1 pad ladder_1 5.442n
RL1 ladder_1 ladder_2 0.782
C1 ladder_2 0 6.626p
L2 ladder_2 ladder_3 8.076n
RL2 ladder_3 ladder_4 1.161
C2 ladder_4 0 3.110p
Cblock ladder_4 out 100p
Rload out 0 50

.ends inswing_network
