* sample: while S is high a transmission switch puts D on n, which an inverter reads, and an NMOS puts D on m, which nothing reads
.SUBCKT sample D S SB Y VDD VSS
*.PININFO D:I S:I SB:I Y:O VDD:B VSS:B
MN0 n S D VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MP0 n SB D VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MN1 Y n VSS VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MP1 Y n VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MN2 m S D VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
.ENDS
