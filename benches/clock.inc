* clock, and enable launched from a kit flip-flop, from the chip's own 32 MHz domain
* The bench sets period and edge, and drives enable_d and reset_source. vdd_chip is not counted.

Vchip vdd_chip 0 {vdd}
Vclock clock_source 0 pulse(0 {vdd} 5n {edge} {edge} {period/2-edge} {period})
Rclock clock_source clock_in 1k
Xclock clock_in 0 0 vdd_chip vdd_chip clk sky130_fd_sc_hd__clkbuf_2
Rreset reset_source rst_n 1k
Xlaunch clk enable_d 0 0 vdd_chip vdd_chip enable sky130_fd_sc_hd__dfxtp_1
