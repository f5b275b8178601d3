# CLK clocks the synchronisers and the STATUS register. It reaches them over its routed net, with no
# clock tree, so the wire's delay to each register is propagated. EN and FAULT_N reach HS_ON and LS_ON
# through logic alone, and a virtual clock of the same period gives those input-to-output paths a reference

create_clock -name CLK -period 10 [get_ports CLK]
set_propagated_clock [get_clocks CLK]
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [delete_from_list [all_inputs] [get_ports CLK]]
set_output_delay 0 -clock virtual [all_outputs]

# the requests are asynchronous to CLK, and the first stage of each synchroniser samples them
set_false_path -from [get_ports {HS_IN[*] LS_IN[*]}]

# the datasheet's condition: 75 ps input slew (100 ps from 10 % to 90 %) and 10 fF on every output
set_input_transition 0.075 [all_inputs]
set_load 0.01 [all_outputs]
