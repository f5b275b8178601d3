* floating: Y reaches only a net that nothing drives
.SUBCKT floating A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
.ENDS
