* aoi21_pair_top: AOI21 with the A1, A2 pair at the output and B1 at VDD in the pull-up
.SUBCKT aoi21_pair_top A1 A2 B1 Y VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MN0 n1 A1 VSS VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MN1 Y A2 n1 VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MN2 Y B1 VSS VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
MP0 Y A1 p1 VDD sg13_hv_pmos m=1 w=2.120u l=400.00n ng=1
MP1 Y A2 p1 VDD sg13_hv_pmos m=1 w=2.120u l=400.00n ng=1
MP2 p1 B1 VDD VDD sg13_hv_pmos m=1 w=2.120u l=400.00n ng=1
.ENDS
