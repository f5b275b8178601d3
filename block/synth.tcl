# yosys -c block/synth.tcl, from the project's root

set liberty lib/voles_hv_typ_3p30V_25C.lib
set out build/block

file mkdir $out
yosys read_liberty -lib $liberty
yosys read_verilog -sv block/interlock.v
yosys synth -flatten -top interlock
yosys dfflibmap -liberty $liberty

# the library has no buffer yet, which abc's &nf mapper needs, so the older mapper is used
yosys abc -liberty $liberty -script {+strash;dch,-f;map;topo}
yosys hilomap -hicell hv_tie_1 L_HI -locell hv_tie_1 L_LO
yosys opt_clean
yosys tee -o $out/synth_stat.txt stat -liberty $liberty
yosys check -assert
yosys write_verilog -noattr -noexpr -nohex -nodec $out/interlock.v
