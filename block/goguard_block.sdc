create_clock -name virtual -period 5.0

set_input_delay 1.0 -clock virtual [all_inputs]
set_output_delay 1.0 -clock virtual [all_outputs]
set_load 0.005 [all_outputs]
