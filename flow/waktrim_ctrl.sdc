# ==============================================================================
# waktrim_ctrl.sdc    CTRL_CLK at 125 MHz and port budgets
# ==============================================================================

# ------------------------------------------------------------------ clock
create_clock -name clk -period 8.0 [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------ derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------ drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------ port budgets
set data_inputs [get_ports {shift sdi}]
set async_inputs [get_ports {rst_n start dout[*]}]

set_input_delay  -clock clk -max 2.0 $data_inputs
set_input_delay  -clock clk -min 0.1 $data_inputs
set_input_delay  -clock clk -max 2.0 $async_inputs
set_input_delay  -clock clk -min 0.1 $async_inputs
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# rst_n, start and DOUT are asynchronous to CTRL_CLK and enter through
# two-flop synchronisers, so their first stage keeps the setup bound alone.
set_false_path -hold -from $async_inputs
