# ling_test_block is combinational: a virtual clock times port to port
current_design ling_test_block

create_clock -name virtual_clock -period 5.0
set_input_delay 1.0 -clock virtual_clock [all_inputs]
set_output_delay 1.0 -clock virtual_clock [all_outputs]
