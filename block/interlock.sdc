# CLK clocks the synchronisers and the STATUS register. EN and FAULT_N reach HS_ON and LS_ON through
# logic alone, and a virtual clock of the same period gives those input-to-output paths a reference

create_clock -name CLK -period 10 [get_ports CLK]
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [delete_from_list [all_inputs] [get_ports CLK]]
set_output_delay 0 -clock virtual [all_outputs]

# the datasheet's condition: 75 ps input slew (100 ps from 10 % to 90 %) and 10 fF on every output
set_input_transition 0.075 [all_inputs]
set_load 0.01 [all_outputs]
