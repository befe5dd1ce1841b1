create_clock -name virtual -period 5.0
create_clock -name mcml_clk -period 5.0 [get_ports mcml_clk]

# iref and isw carry the bias currents and have no timing
set_input_delay 1.0 -clock virtual [get_ports {a mcml_a mcml_a_n mcml_b mcml_b_n}]
set_output_delay 1.0 -clock virtual [all_outputs]
set_load 0.005 [all_outputs]
