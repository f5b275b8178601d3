* bridge: a pull-down with C across n1 and n2, which is not series-parallel
.SUBCKT bridge A B C D E Y VDD VSS
*.PININFO A:I B:I C:I D:I E:I Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MN1 Y B n2 VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MN2 n1 C n2 VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MN3 n1 D VSS VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MN4 n2 E VSS VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MP0 Y A VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
.ENDS
