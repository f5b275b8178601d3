* nested: !(A&((B&C)|D)), a series pair inside a parallel group inside a series chain
.SUBCKT nested A B C D Y VDD VSS
*.PININFO A:I B:I C:I D:I Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MN1 n1 B n2 VSS sg13_hv_nmos m=1 w=1.500u l=450.00n ng=1
MN2 n2 C VSS VSS sg13_hv_nmos m=1 w=1.500u l=450.00n ng=1
MN3 n1 D VSS VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MP0 Y A VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MP1 Y D p1 VDD sg13_hv_pmos m=1 w=2.120u l=400.00n ng=1
MP2 p1 B VDD VDD sg13_hv_pmos m=1 w=2.120u l=400.00n ng=1
MP3 p1 C VDD VDD sg13_hv_pmos m=1 w=2.120u l=400.00n ng=1
.ENDS
