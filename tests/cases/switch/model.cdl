* model: an inverter whose pull-down uses a model that is neither nmos nor pmos
.SUBCKT model A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS nokit m=1 w=1.000u l=450.00n ng=1
MP0 Y A VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
.ENDS
