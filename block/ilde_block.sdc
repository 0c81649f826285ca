# A virtual clock with zero input and output delays makes every arrival at
# an output the path delay from its input. The block has no clocked path yet,
# because ilde_dfa_1 has no Liberty.
create_clock -name virtual -period 100
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
