# Sequencer constraints: 32 MHz clock, enable and rst_n from the chip's own clock domain

set period 31.25
create_clock -name clk -period $period [get_ports clk]
# Hold needs less than setup: the propagated tree already carries the skew,
# and the jitter of one edge against itself cancels.
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_2 -pin X [get_ports clk]

# Inputs
# Both come from registers on the same clock (a dfxtp_1 in the analog
# benches), so the least delay is that register's fast clock-to-output and
# the most is a fifth of the period.
set inputs [get_ports {enable rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -pin Q $inputs
set_input_delay -clock clk -min 0.2 $inputs
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs

# Outputs
# The enables drive the blocks' kit buffers directly. We give them a quarter
# period to settle after the clock edge.
set outputs [all_outputs]
set_load 0.01 $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_output_delay -clock clk -max [expr {0.75 * $period}] $outputs

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
