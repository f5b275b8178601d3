* dangling: a NAND2 whose series pair is broken, so MN1 ends at n1 and MN0 never reaches Y
.SUBCKT dangling A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 n2 A VSS VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MN1 Y B n1 VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MP0 Y A VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MP1 Y B VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
.ENDS
