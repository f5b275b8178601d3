# openroad -exit -no_init -threads 1 block/extract.tcl, from the project's root, after block/flow.tcl

set out build/block
set rules $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/librelane/openrcx/IHP_rcx_patterns.rules

read_db $out/final.odb
define_process_corner -ext_model_index 0 nominal
extract_parasitics -ext_model_file $rules
write_spef $out/final.spef
