# A virtual clock with zero input and output delays makes every arrival at
# an output the path delay from its input.
create_clock -name virtual -period 100
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
