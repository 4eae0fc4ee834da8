current_design busmux

# The block is combinational, so a virtual clock times every path from an input to an output.
set clk_period 4.0
set io_delay [expr { $clk_period * 0.2 }]

create_clock -name virtual_clock -period $clk_period

set_input_delay $io_delay -clock virtual_clock [all_inputs]
set_output_delay $io_delay -clock virtual_clock [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]
