* nondual: a NAND2 pull-down under a series pull-up, so Y floats when one input is high
.SUBCKT nondual A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MN1 Y B n1 VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MP0 Y A p1 VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MP1 p1 B VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
.ENDS
