* cross: two inverters in a ring with no input, so either state holds
.SUBCKT cross Q QB VDD VSS
*.PININFO Q:O QB:O VDD:B VSS:B
MN0 Q QB VSS VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MP0 Q QB VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MN1 QB Q VSS VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MP1 QB Q VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
.ENDS
