# 2.5 GHz on the input, about the reference's highest rate at the typical corner
create_clock -name clk -period 0.4 [get_ports CLK]
set_input_delay 0.1 -clock clk [get_ports RESET_B]
set_output_delay 0.1 -clock clk [get_ports Q]
set_input_transition 0.02 [all_inputs]
set_load 0.005 [all_outputs]
