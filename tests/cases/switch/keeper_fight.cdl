* keeper_fight: hv_dfrbp_1 with an unclocked inverter MN16, MP16 that drives m from mb, so m and mb form a
* cross-coupled pair that fights the master's transmission gate whenever D asks for the other state
.SUBCKT keeper_fight CLK D Q Q_N RESET_B VDD VSS
*.PININFO CLK:I D:I RESET_B:I Q:O Q_N:O VDD:B VSS:B
MN0 clkn CLK VSS VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
MP0 clkn CLK VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MN1 clkp clkn VSS VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
MP1 clkp clkn VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MN2 n1 D x1 VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MN3 x1 RESET_B VSS VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MP2 n1 D VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MP3 n1 RESET_B VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MN4 m clkn n1 VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
MP4 m clkp n1 VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MN5 mb m VSS VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
MP5 mb m VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MN6 m clkp x2 VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MN7 x2 mb x3 VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MN8 x3 RESET_B VSS VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MP6 m clkn x4 VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MP7 x4 mb VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MP8 x4 RESET_B VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MN9 s clkp mb VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
MP9 s clkn mb VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MN10 sb s x5 VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MN11 x5 RESET_B VSS VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MP10 sb s VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MP11 sb RESET_B VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MN12 s clkn x6 VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
MN13 x6 sb VSS VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
MP12 s clkp x7 VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MP13 x7 sb VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MN14 Q sb VSS VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
MP14 Q sb VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MN15 Q_N s VSS VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
MP15 Q_N s VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MN16 m mb VSS VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
MP16 m mb VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
.ENDS
