* fight_held: the fight cell's Y drives an inverter on Z, and MN3 holds g near VSS as a diode. At A=1
* B=0 Y is driven to X while g has only one level it can keep.
.SUBCKT fight_held A B Z VDD VSS
*.PININFO A:I B:I Z:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MN1 n1 A VSS VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MP0 Y B VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MN2 Z Y VSS VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
MP2 Z Y VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MN3 g g VSS VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
.ENDS
