cells:
  hv_inv_1:
    expression: "!A"
    inputs: [A]
    output: Y

hand:
  hv_tie_1:
    netlist: cells/hv_tie_1.cdl
    macro: macros/hv_tie_1.rb
    outputs: {L_HI: 1, L_LO: 0}
  hv_tap_1:
    netlist: cells/hv_tap_1.cdl
    macro: macros/hv_tap_1.rb
    class: CORE WELLTAP
  hv_dfrbp_1:
    netlist: cells/hv_dfrbp_1.cdl
    macro: macros/hv_dfrbp_1.rb
    flop: {clock: CLK, data: D, clear: RESET_B, q: Q, q_n: Q_N}
