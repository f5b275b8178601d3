kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ_3p30V_25C"
process = "tt"
vdd = 3.3
temp = 25

[[corner]]
name = "slow_3p00V_125C"
process = "ss"
vdd = 3.0
temp = 125

[[spec]]
name = "hv_inv_1_delay_typ"
figure = "ds_hv_inv_1.delay_ps"
max = 126
unit = "ps"
corners = ["typ_3p30V_25C"]

[[spec]]
name = "hv_inv_1_delay_slow"
figure = "ds_hv_inv_1.delay_ps"
max = 183
unit = "ps"
corners = ["slow_3p00V_125C"]

[[spec]]
name = "hv_inv_1_toggle_typ"
figure = "ds_hv_inv_1.toggle_mhz"
min = 1600
unit = "MHz"
corners = ["typ_3p30V_25C"]

[[spec]]
name = "hv_inv_1_toggle_slow"
figure = "ds_hv_inv_1.toggle_mhz"
min = 1150
unit = "MHz"
corners = ["slow_3p00V_125C"]

[[spec]]
name = "hv_inv_1_area"
figure = "hv_inv_1.area_um2"
max = 5.86
unit = "um2"
stretch = true

[[spec]]
name = "hv_inv_1_delay_kit"
figure = "ds_hv_inv_1.delay_ps"
max = 76
unit = "ps"
corners = ["typ_3p30V_25C"]
stretch = true

[[spec]]
name = "hv_dfrbp_1_clk_to_q_typ"
figure = "ds_hv_dfrbp_1.delay_ps"
max = 709
unit = "ps"
corners = ["typ_3p30V_25C"]

[[spec]]
name = "hv_dfrbp_1_clk_to_q_slow"
figure = "ds_hv_dfrbp_1.delay_ps"
max = 1028
unit = "ps"
corners = ["slow_3p00V_125C"]

[[spec]]
name = "hv_dfrbp_1_toggle_typ"
figure = "ds_hv_dfrbp_1.toggle_mhz"
min = 1000
unit = "MHz"
corners = ["typ_3p30V_25C"]

[[spec]]
name = "hv_dfrbp_1_toggle_slow"
figure = "ds_hv_dfrbp_1.toggle_mhz"
min = 650
unit = "MHz"
corners = ["slow_3p00V_125C"]

[[spec]]
name = "hv_dfrbp_1_area"
figure = "hv_dfrbp_1.area_um2"
max = 68.38
unit = "um2"
stretch = true
