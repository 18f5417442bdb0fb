# Start-up controller constraints

current_design ldo_ctrl

# Clock
set clk_period 250.0
create_clock -name clk -period $clk_period [get_ports clk]

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Input and output budgets
# CMP and RST_N are asynchronous and each lands on a two-flop synchroniser, so they are only
# held to a fifth of the period, counted from the clock at the port.
set inputs [get_ports {cmp rst_n}]
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
