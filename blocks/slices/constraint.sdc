# 1 GHz on each channel's input, 100 MHz on the flip-flop's clock
create_clock -name clk_a -period 1.0 [get_ports clk_a]
create_clock -name clk_b -period 1.0 [get_ports clk_b]
create_clock -name dclk -period 10.0 [get_ports dclk]
set_input_delay 0.2 -clock dclk [get_ports d]
set_output_delay 0.2 -clock dclk [get_ports q]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]
