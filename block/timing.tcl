# sta -exit -no_init block/timing.tcl with CORNER set, from the project's root, after block/extract.tcl

set corner $::env(CORNER)
set out build/block
set report $out/timing_$corner.rpt

read_liberty lib/voles_hv_$corner.lib
read_verilog $out/final.v
link_design interlock
read_spef $out/final.spef
read_sdc block/interlock.sdc

report_parasitic_annotation -report_unannotated > $report

# a cell that no Liberty holds is linked as a black box, through which nothing is timed
set untimed {}
foreach instance [get_cells *] {
    if {[get_property $instance liberty_cell] eq "NULL"} {
        lappend untimed "[get_full_name $instance] [get_property $instance ref_name]"
    }
}
set file [open $report a]
puts $file "Found [llength $untimed] instances without timing."
foreach line [lsort $untimed] {
    puts $file " $line"
}
close $file

proc section {report name} {
    set file [open $report a]
    puts $file "Section: $name"
    close $file
}

set fields {slew cap input_pins}
section $report "inputs to outputs"
report_checks -path_delay max -from [all_inputs] -to [all_outputs] -fields $fields -digits 4 >> $report
report_checks -path_delay min -from [all_inputs] -to [all_outputs] -fields $fields -digits 4 >> $report

# paths that CLK captures: from register to register, since the requests' first stage is false-pathed
section $report "registers"
report_checks -path_delay max -path_group CLK -fields $fields -digits 4 -format full_clock_expanded >> $report
report_checks -path_delay min -path_group CLK -fields $fields -digits 4 -format full_clock_expanded >> $report
