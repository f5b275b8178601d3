# the interlock has no register, so a virtual clock only gives its input-to-output paths a reference

create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]

# the datasheet's condition: 75 ps input slew (100 ps from 10 % to 90 %) and 10 fF on every output
set_input_transition 0.075 [all_inputs]
set_load 0.01 [all_outputs]
