include = "limits.toml"
name = "case"

[[corner]]
name = "typ_3p30V_25C"
lib = ["lib/typ.lib"]

[[corner]]
name = "slow_3p00V_125C"
lib = ["lib/slow.lib"]

[library]
cells = ["hv_inv_1", "hv_tie_1", "hv_tap_1", "hv_dfrbp_1"]
layout = "gds/{cell}.gds"
lef = ["lef/{cell}.lef"]

[[cell]]
name = "hv_tap_1"
bench = "tap_hv_tap_1"

[[bench]]
name = "ds_hv_inv_1"
deck = "benches/ds_hv_inv_1.sp"

[[bench]]
name = "ds_hv_dfrbp_1"
deck = "benches/ds_hv_dfrbp_1.sp"

[[bench]]
name = "tap_hv_tap_1"
deck = "benches/hv_tap_1.sp"

[[spec]]
name = "hv_tap_1_rail_current"
figure = "tap_hv_tap_1.rail_current_pa"
max = 0.1
unit = "pA"
