* hv_dfrbp_1: master-slave flip-flop, D captured on the rising edge of CLK, cleared while RESET_B is low.
* Every storage loop is opened by a clocked device, so no node is held by a keeper against a driver.
* RESET_B acts through NAND gates in both latches and holds both in either clock phase. clkn and clkp
* are the inverted and the true clock, so CLK drives one inverter.
.SUBCKT hv_dfrbp_1 CLK D Q Q_N RESET_B VDD VSS
*.PININFO CLK:I D:I Q:O Q_N:O RESET_B:I VDD:B VSS:B
MN0 clkn CLK VSS VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MP0 clkn CLK VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MN1 clkp clkn VSS VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MP1 clkp clkn VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MN2 x1 D VSS VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MN3 n1 RESET_B x1 VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MP2 n1 D VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MP3 n1 RESET_B VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MN4 m clkn n1 VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MP4 m clkp n1 VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MN5 mb m VSS VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MP5 mb m VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MN6 m clkp x2 VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MN7 x2 mb x3 VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MN8 x3 RESET_B VSS VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MP6 m clkn x4 VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MP7 x4 mb VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MP8 x4 RESET_B VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MN9 s clkp mb VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MP9 s clkn mb VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MN10 sb s x5 VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MN11 x5 RESET_B VSS VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MP10 sb s VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MP11 sb RESET_B VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MN12 s clkn x6 VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MN13 x6 sb VSS VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MP12 s clkp x7 VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MP13 x7 sb VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MN14 Q sb VSS VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MP14 Q sb VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MN15 Q_N s VSS VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MP15 Q_N s VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
.ENDS
