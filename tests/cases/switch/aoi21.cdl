* hv_aoi21_1: A1 and A2 in series parallel with B1 below, A1 parallel A2 in series with B1 above
.SUBCKT hv_aoi21_1 A1 A2 B1 Y VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MN0 Y A1 n1 VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MN1 n1 A2 VSS VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MN2 Y B1 VSS VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
MP0 p1 A1 VDD VDD sg13_hv_pmos m=1 w=2.120u l=400.00n ng=1
MP1 p1 A2 VDD VDD sg13_hv_pmos m=1 w=2.120u l=400.00n ng=1
MP2 Y B1 p1 VDD sg13_hv_pmos m=1 w=2.120u
+ l=400.00n ng=1
.ENDS
