* carrier at {freq}, 0 dBm available from 50 ohm
Vcarrier carrier_source 0 sin(0 0.6325 {freq})
Rcarrier carrier_source rf_board 50
