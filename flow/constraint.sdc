current_design ones_counter

# CLOCK
# The period is written out in full because the flow reads it from this line for ABC.
create_clock -name clk -period 488.28 [get_ports clk]
set period [get_property [get_clocks clk] period]
# Jitter of the bench clock and skew beyond the tree, which the tree's own report does not see
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORTS
# Inputs come from a buffer of the surrounding logic, outputs drive a short route to the test bus.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# start, window_4096 and rst_n come from the test controller on the same clock, with a fifth of
# the period allowed for its logic, and so do the outputs into it.
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# The counter's clock is CLK inverted, and DOUT changes 10 to 30 ns after CLK rises, so bit_in
# arrives up to 274 ns after the counter's edge. 0.6 of the period (293 ns) covers it with margin.
set_input_delay -clock clk -max [expr {0.6 * $period}] [get_ports bit_in]

# DERATE
# Cells and nets, clock and data, so that setup and hold both carry it at every corner.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
