* nand2_a_top: two-input NAND with A at the output and B at VSS
.SUBCKT nand2_a_top A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MN1 n1 B VSS VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MP0 Y A VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MP1 Y B VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
.ENDS
