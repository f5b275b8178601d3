* fight: two series NMOS pull Y low while a PMOS pulls it high; both conduct at A=1 B=0
.SUBCKT fight A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MN1 n1 A VSS VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MP0 Y B VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
.ENDS
