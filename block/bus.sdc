# The block has no register. A virtual clock times its inputs to its two buses.
create_clock -name io -period 10.0
set_input_delay 1.0 -clock io [all_inputs]
set_output_delay 1.0 -clock io [all_outputs]
set_input_transition 0.2 [all_inputs]
set_load 0.05 [all_outputs]
