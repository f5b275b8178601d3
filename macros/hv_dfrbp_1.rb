require "voles_cell"

# the master and the slave meet at TG2 (column 6). Metal1 alone cannot join every strip without walls,
# so m, mb, s, sb and clkn pass from one strip to the other through their own gate columns (7, 9, 2, 1, 15),
# t1 and t9 run over the diffusion of the NMOS and the PMOS, and a poly bar joins clkn of columns 10
# and 11. Every NMOS is 1.0 um, which leaves t1 free between the rail contacts and the drains above it.
Voles.row("hv_dfrbp_1", 34) do |cell|
  cell.gate_order "s", "sb", "s", "RESET_B", "sb", "clkn/clkp", "clkp/clkn", "m", "RESET_B", "mb", "clkp/clkn", "clkn/clkp", "RESET_B", "D", "CLK", "clkn"
  cell.breaks n: [2, 15], p: [2, 8, 12, 15]

  cell.column "s", 0.745, n: 1.0, p: 1.06
  cell.column "sb", 1.575, n: 1.0, p: 1.06
  cell.column "s", 2.915, n: 1.0, p: 1.06
  cell.column "RESET_B", 3.745, n: 1.0, p: 1.06
  cell.column "sb", 4.575, n: 1.0, p: 1.06
  cell.column "clkn/clkp", 5.275, n: 1.0, p: 1.06, cut: 2.17
  cell.column "clkp/clkn", 6.105, n: 1.0, p: 1.06, cut: 2.51
  cell.column "m", 6.935, n: 1.0, p: 1.06
  cell.column "RESET_B", 8.275, n: 1.0, p: 1.06
  cell.column "mb", 9.105, n: 1.0, p: 1.06
  cell.column "clkp/clkn", 9.935, n: 1.0, p: 1.06, cut: 1.83
  cell.column "clkn/clkp", 10.765, n: 1.0, p: 1.06, cut: 2.51
  cell.column "RESET_B", 12.105, n: 1.0, p: 1.06
  cell.column "D", 12.935, n: 1.0, p: 1.06
  cell.column "CLK", 13.765, n: 1.0, p: 1.06
  cell.column "clkn", 15.105, n: 1.0, p: 1.06
  cell.diffusion :n, ["Q_N", "VSS", ["Q", "sb"], nil, "VSS", nil, "s", "mb", "VSS", nil, nil, "m", "n1", nil, "VSS", ["clkn", "VSS"], "clkp"]
  cell.diffusion :p, ["Q_N", "VDD", ["Q", "VDD"], "sb", "VDD", nil, "s", "mb", ["VDD", "x4"], "VDD", "x4", "m", ["n1", "VDD"], "n1", "VDD", ["clkn", "VDD"], "clkp"]

  cell.tracks t0: 0.42, t1: 0.76, t2: 1.10, t3: 1.49, t4: 1.83, t5: 2.17, t6: 2.51, t7: 2.85, t8: 3.31, t9: 3.65, t10: 4.07

  # one contact a gap, at the track that its wiring leaves from
  cell.contact :n, 0, 1.02, 1.18, caps: :sides
  cell.contact :n, 1, 0.34, 0.50, caps: :sides
  cell.contact :n, 2, 1.02, 1.18, end_of_break: :left, caps: :sides
  cell.contact :n, 2, 0.68, 0.84, end_of_break: :right, caps: :sides
  cell.contact :n, 4, 0.34, 0.50, caps: :sides
  cell.contact :n, 6, 1.02, 1.18, caps: :sides
  cell.contact :n, 7, 1.02, 1.18, caps: :sides
  cell.contact :n, 8, 0.34, 0.50, caps: :sides, at: :left
  cell.contact :n, 11, 1.02, 1.18, caps: :sides
  cell.contact :n, 12, 1.02, 1.18, caps: :sides, at: :right
  cell.contact :n, 14, 0.34, 0.50, caps: :sides
  cell.contact :n, 15, 1.02, 1.18, end_of_break: :left, caps: :sides
  cell.contact :n, 15, 0.34, 0.50, end_of_break: :right, caps: :sides
  cell.contact :n, 16, 1.02, 1.18, caps: :sides
  cell.contact :p, 0, 3.23, 3.39, caps: :sides
  cell.contact :p, 1, 3.99, 4.15, caps: :sides
  cell.contact :p, 2, 3.23, 3.39, end_of_break: :left, caps: :sides
  cell.contact :p, 2, 3.99, 4.15, end_of_break: :right, caps: :sides
  cell.contact :p, 3, 3.23, 3.39, caps: :sides
  cell.contact :p, 4, 3.99, 4.15, caps: :sides
  cell.contact :p, 6, 3.57, 3.73, caps: :sides
  cell.contact :p, 7, 3.23, 3.39, caps: :sides
  cell.contact :p, 8, 3.99, 4.15, end_of_break: :left, caps: :sides
  cell.contact :p, 8, 3.57, 3.73, end_of_break: :right, caps: :sides
  cell.contact :p, 9, 3.99, 4.15, caps: :sides
  cell.contact :p, 10, 3.57, 3.73, caps: :sides
  cell.contact :p, 11, 3.23, 3.39, caps: :sides
  cell.contact :p, 12, 3.23, 3.39, end_of_break: :left, caps: :sides
  cell.contact :p, 12, 3.99, 4.15, end_of_break: :right, caps: :sides
  cell.contact :p, 13, 3.23, 3.39, caps: :sides
  cell.contact :p, 14, 3.99, 4.15, caps: :sides
  cell.contact :p, 15, 3.23, 3.39, end_of_break: :left, caps: :sides
  cell.contact :p, 15, 3.99, 4.15, end_of_break: :right, caps: :sides
  cell.contact :p, 16, 3.23, 3.39, caps: :sides

  cell.after do |drawn|
    drawn.bar :c10, :c11, :t5

    # CLK
    drawn.wire [:c14, :t3], [:g15l, :t3]
    drawn.tap :c14, :t3
    drawn.pin_at "CLK", :c14, :g15l, :t3, shift: -0.025

    # D
    drawn.wire [:g13, :t7], [:c13, :t7]
    drawn.tap :c13, :t7
    drawn.pin_at "D", :g13, :c13, :t7, shift: 0.025

    # Q
    drawn.wire [:g2l, :t3], [:g2r, :t3]
    drawn.wire [:g1, :t4], [:g2l, :t4]
    drawn.wire [:g1, :t8], [:g2l, :t8]
    drawn.wire [:g1, :t4], [:g1, :t8]
    drawn.wire [:g2l, :t2], [:g2l, :t4]
    drawn.pin_at "Q", :g2l, :g2r, :t3, shift: -0.025

    # Q_N
    drawn.wire [:g0, :t3], [:c0, :t3]
    drawn.wire [:g0, :t2], [:g0, :t8]
    drawn.pin_at "Q_N", :g0, :c0, :t3, shift: -0.025

    # RESET_B
    drawn.wire [:c3, :t3], [:g6, :t3]
    drawn.wire [:g6, :t4], [:g7, :t4]
    drawn.wire [:c11, :t4], [:c12, :t4]
    drawn.wire [:g7, :t5], [:c11, :t5]
    drawn.wire [:c3, :t7], [:g4, :t7]
    drawn.wire [:g6, :t3], [:g6, :t4]
    drawn.wire [:g7, :t4], [:g7, :t5]
    drawn.wire [:c11, :t4], [:c11, :t5]
    drawn.tap :c3, :t3
    drawn.tap :c3, :t7
    drawn.tap :c8, :t5
    drawn.tap :c12, :t4
    drawn.pin_at "RESET_B", :c3, :g4, :t7, shift: 0.025

    # clkn
    drawn.wire [:g15l, :t2], [:g15r, :t2]
    drawn.wire [:g15r, :t3], [:c15, :t3]
    drawn.wire [:c4, :t5], [:c5, :t5]
    drawn.wire [:c4, :t7], [:c6, :t7]
    drawn.wire [:g8l, :t8], [:c10, :t8]
    drawn.wire [:g15l, :t8], [:c15, :t8]
    drawn.wire [:c6, :t9], [:g8l, :t9]
    drawn.wire [:c10, :t9], [:g15l, :t9]
    drawn.wire [:c4, :t5], [:c4, :t7]
    drawn.wire [:c5, :t4], [:c5, :t5]
    drawn.wire [:c6, :t7], [:c6, :t9]
    drawn.wire [:g8l, :t8], [:g8l, :t9]
    drawn.wire [:c10, :t7], [:c10, :t9]
    drawn.wire [:g15l, :t8], [:g15l, :t9]
    drawn.wire [:g15r, :t2], [:g15r, :t3]
    drawn.wire [:c15, :t7], [:c15, :t8]
    drawn.tap :c5, :t4
    drawn.tap :c6, :t7
    drawn.tap :c10, :t7
    drawn.tap :c15, :t3
    drawn.tap :c15, :t7

    # clkp
    drawn.wire [:c6, :t1], [:g16, :t1]
    drawn.wire [:g12l, :t3], [:g13, :t3]
    drawn.wire [:c5, :t6], [:c6, :t6]
    drawn.wire [:c12, :t6], [:g13, :t6]
    drawn.wire [:c11, :t7], [:c12, :t7]
    drawn.wire [:c6, :t1], [:c6, :t3]
    drawn.wire [:c6, :t5], [:c6, :t6]
    drawn.wire [:c10, :t1], [:c10, :t3]
    drawn.wire [:g12l, :t1], [:g12l, :t3]
    drawn.wire [:c12, :t6], [:c12, :t7]
    drawn.wire [:g13, :t3], [:g13, :t6]
    drawn.wire [:g16, :t1], [:g16, :t8]
    drawn.tap :c5, :t6
    drawn.tap :c6, :t3
    drawn.tap :c6, :t5
    drawn.tap :c10, :t3
    drawn.tap :c11, :t7

    # m
    drawn.wire [:c7, :t4], [:g11, :t4]
    drawn.wire [:g10, :t6], [:g11, :t6]
    drawn.wire [:c7, :t7], [:g10, :t7]
    drawn.wire [:g10, :t6], [:g10, :t7]
    drawn.wire [:g11, :t2], [:g11, :t4]
    drawn.wire [:g11, :t6], [:g11, :t8]
    drawn.tap :c7, :t4
    drawn.tap :c7, :t7

    # mb
    drawn.wire [:g7, :t2], [:c8, :t2]
    drawn.wire [:c8, :t3], [:c9, :t3]
    drawn.wire [:g7, :t6], [:c9, :t6]
    drawn.wire [:g7, :t6], [:g7, :t8]
    drawn.wire [:c8, :t2], [:c8, :t3]
    drawn.tap :c9, :t3
    drawn.tap :c9, :t6

    # n1
    drawn.wire [:g12r, :t2], [:g14, :t2]
    drawn.wire [:g12l, :t8], [:g14, :t8]
    drawn.wire [:g14, :t2], [:g14, :t8]

    # s
    drawn.wire [:g3, :t2], [:g6, :t2]
    drawn.wire [:c2, :t3], [:g3, :t3]
    drawn.wire [:c0, :t9], [:g6, :t9]
    drawn.wire [:c0, :t7], [:c0, :t9]
    drawn.wire [:c2, :t7], [:c2, :t9]
    drawn.wire [:g3, :t2], [:g3, :t3]
    drawn.tap :c0, :t7
    drawn.tap :c2, :t3
    drawn.tap :c2, :t7

    # sb
    drawn.wire [:c1, :t1], [:g2r, :t1]
    drawn.wire [:c3, :t4], [:c4, :t4]
    drawn.wire [:g3, :t5], [:c3, :t5]
    drawn.wire [:c1, :t6], [:g3, :t6]
    drawn.wire [:c1, :t1], [:c1, :t3]
    drawn.wire [:g3, :t5], [:g3, :t8]
    drawn.wire [:c3, :t4], [:c3, :t5]
    drawn.tap :c1, :t3
    drawn.tap :c1, :t6
    drawn.tap :c4, :t4

    # x4
    drawn.wire [:g8r, :t9], [:g10, :t9]
  end
end
