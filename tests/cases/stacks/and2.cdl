* and2: a NAND2 stage on Y_n with B at Y_n, then an output inverter on Y
.SUBCKT and2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y_n B n1 VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MN1 n1 A VSS VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MN2 Y Y_n VSS VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
MP0 Y_n A VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MP1 Y_n B VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MP2 Y Y_n VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
.ENDS
