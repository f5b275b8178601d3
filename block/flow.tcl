# openroad -exit -no_init -threads 1 block/flow.tcl, from the project's root, after block/synth.tcl

set out build/block
set tech_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
set site voles_hv_site
set tap hv_tap_1

# the core's corner sits on a multiple of the row (4.62, itself 11 Metal1 pitches) and of the site
# (0.48), so the template's tracks, counted from the die origin, pass through every cell as in its own frame
set margin {4.62 4.62 3.36 3.36}

read_lef $tech_lef
read_lef lef/voles_hv_site.lef
foreach lef [lsort [glob lef/hv_*.lef]] {
    read_lef $lef
}
read_liberty lib/voles_hv_typ_3p30V_25C.lib
read_verilog $out/interlock.v
link_design interlock

# floorplan and tracks
# rows longer than the 36 um tap pitch, so that every row gets a tap of its own between its ends
initialize_floorplan -site $site -utilization 30 -aspect_ratio 0.5 -core_space $margin
make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.00 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.00 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.00 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.00 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.00 -y_pitch 0.42

# taps: both row ends and a checkerboard every 36 um in each row
tapcell -distance 18 -tapcell_master $tap -endcap_master $tap

# supply: Metal1 rails under every row edge and Metal2 straps on a Metal2 track. A strap wider
# than 0.25 um takes the spacing of the edge track of the next cell's output pin, so it stays at 0.20.
# One strap every 20.16 um leaves room for hv_dfrbp_1, which is 34 sites (16.32 um): a stand-in of that
# width found no legal place between straps every 10.08 um (DPL-0036)
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins Metal2
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid grid -layer Metal2 -width 0.20 -pitch 40.32 -offset 10.32 -spacing 19.96
add_pdn_connect -grid grid -layers {Metal1 Metal2}
pdngen

# pins, placement and fill
place_pins -hor_layers Metal3 -ver_layers Metal2 -corner_avoidance 2 -min_distance 0.96
global_placement -skip_io -density 0.6
place_pins -hor_layers Metal3 -ver_layers Metal2 -corner_avoidance 2 -min_distance 0.96
global_placement -density 0.6
detailed_placement
optimize_mirroring
check_placement -verbose

filler_placement $tap
check_placement -verbose

# routing
set_routing_layers -signal Metal2-Metal5
global_route -allow_congestion
detailed_route -output_drc $out/route_drc.rpt -droute_end_iter 30
if {[file size $out/route_drc.rpt] > 0} {
    error "the router left violations, listed in $out/route_drc.rpt"
}

# no antenna diode cell exists yet, so a violation here cannot be repaired and stops the flow
if {[check_antennas -report_file $out/antenna.rpt] > 0} {
    error "antenna violations, listed in $out/antenna.rpt"
}

write_db $out/final.odb
write_def $out/final.def
write_verilog $out/final.v
write_verilog -include_pwr_gnd $out/final_pg.v
