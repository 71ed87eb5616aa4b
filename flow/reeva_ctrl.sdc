current_design reeva_ctrl

# CLOCK
create_clock -name clk -period 200 [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# rst_n, read_req and col_rst are asynchronous to the clock. rst_n is synchronised
# inside, and the column's row timing keeps the other two away from clock edges.
set_false_path -from [get_ports {rst_n read_req col_rst}]

# The latch is strobed on the falling edge and resolves within 20 ns.
set_input_delay 20 -clock clk -clock_fall [get_ports dec]
set_input_transition 1 [all_inputs]

# OUTPUTS
# Every output drives a level shifter.
set_output_delay 20 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
