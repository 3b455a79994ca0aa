# lufsd_demod: one 100 MHz clock. Port delays are those of the user's logic beside it:
# 2 ns of the 10 ns period on each side, as the project's timing budget asks of a port.
current_design lufsd_demod

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
# 5 % derate (lufsd specification, section 5): every step's repair and the report see it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Liberty's fanout limit (8) and a drive and load at every port.
set_max_fanout 8 [current_design]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Synchronous inputs: start, n_periods, rst.
set sync_inputs [get_ports {start n_periods[*] rst}]
set_input_delay -clock clk -max 2.0 $sync_inputs
set_input_delay -clock clk -min 0.1 $sync_inputs
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# lufsd_out is asynchronous: it reaches only the synchroniser's first flop. It keeps a
# bound (the wire and buffer to that flop within 2 ns, clock latency aside) and no hold
# check, which has no meaning for a signal with no clock.
set_max_delay 2.0 -ignore_clock_latency -from [get_ports lufsd_out]
set_false_path -hold -from [get_ports lufsd_out]
