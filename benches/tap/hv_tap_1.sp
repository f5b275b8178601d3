hv_tap_1 bench: DC current and capacitance that the tap adds to its rails
* the tap has no logic, so this bench stands in for logic and arcs
.csparam supply={vdd}

* current at the full supply, read by a 0 V source in series with VDD
vdd_dc src_dc 0 {vdd}
vsense_dc src_dc dd_dc 0
x_dc dd_dc 0 hv_tap_1

* charge drawn by a 1 ns supply ramp
vdd_ramp dd_ramp 0 pwl(0 0 1n {vdd})
x_ramp dd_ramp 0 hv_tap_1

.control
op
let current = i(vsense_dc)*1e12
echo "rail_current_pa = $&current"

tran 1p 2n
meas tran charge integ i(vdd_ramp) from=0 to=2n >> measures.log
let cap = -charge/supply*1e15
echo "rail_cap_ff = $&cap"
quit 0
.endc
.end
