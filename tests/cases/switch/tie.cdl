* hv_tie_1: L_HI and L_LO come from device drains, so no gate sits on a rail. MN0 holds g near VSS and
* MP0 holds h near VDD, each as a diode.
.SUBCKT hv_tie_1 L_HI L_LO VDD VSS
*.PININFO L_HI:O L_LO:O VDD:B VSS:B
MN0 g g VSS VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
MN1 L_LO h VSS VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
MP0 h h VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MP1 L_HI g VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
.ENDS
