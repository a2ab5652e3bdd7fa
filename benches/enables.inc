* the four enables together, from enable_source through kit buffers on vdd
Renable enable_source enable 1k
Xbuf_receiver enable 0 0 vdd vdd receiver_on sky130_fd_sc_hd__buf_2
Xbuf_shifter enable 0 0 vdd vdd shifter_on sky130_fd_sc_hd__buf_2
Xbuf_driver enable 0 0 vdd vdd driver_on sky130_fd_sc_hd__buf_2
Xbuf_clamp enable 0 0 vdd vdd clamp_off sky130_fd_sc_hd__buf_2
