require "voles_cell"

# g and h are held near VSS and VDD by the diodes MN0 and MP0, and gate MP1 and MN1,
# so that L_HI and L_LO come from drains and no gate sits on a rail
Voles.row("hv_tie_1", 5) do |cell|
  cell.gate_order "g", "h"
  cell.breaks n: [], p: []

  cell.column "g", 0.785, n: 0.5, p: 1.06
  cell.column "h", 1.615, n: 0.5, p: 1.06
  cell.diffusion :n, ["g", "VSS", "L_LO"]
  cell.diffusion :p, ["L_HI", "VDD", "h"]

  cell.after do |drawn|
    low = drawn.pad_level - Voles.nm(0.145)
    high = drawn.pad_level + Voles.nm(0.145)
    nm = ->(value) { Voles.nm(value) }

    # diode MN0 to the gate of MP1
    drawn.metal(nm.(0.29), nm.(0.445), nm.(0.45), high)
    drawn.gate_contact(0, 0.29, 0.865)

    # diode MP0 to the gate of MN1
    drawn.metal(nm.(1.95), low, nm.(2.11), nm.(3.22))
    drawn.gate_contact(1, 1.535, 2.11)

    # outputs, each reaching a Metal2 track
    drawn.pin("L_HI", nm.(0.135), high + nm.(0.18), nm.(0.45), nm.(4.16))
    drawn.pin("L_LO", nm.(1.95), nm.(0.445), nm.(2.265), low - nm.(0.18))
  end
end
