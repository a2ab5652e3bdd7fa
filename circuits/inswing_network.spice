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

* dc feed, 14.0 nH with the bond wire (K_L of the design set)
Lfeed pad feed_mid 13.01n
Rfeed feed_mid vdrain_board 1.870

* ladder from sizing/operating_point.py --capacitance 6e-12 --ron 1.85, drain impedance flat to 0.8 % over the band
L1 pad ladder_1 4.553n
RL1 ladder_1 ladder_2 0.654
C1 ladder_2 0 7.764p
L2 ladder_2 ladder_3 7.640n
RL2 ladder_3 ladder_4 1.098
C2 ladder_4 0 3.483p
Cblock ladder_4 out 100p
Rload out 0 50

.ends inswing_network
