* hold: a static latch, written through a transmission switch while E is high, kept by a clocked inverter while E is low
.SUBCKT hold D E EB Q VDD VSS
*.PININFO D:I E:I EB:I Q:O VDD:B VSS:B
MN0 m E D VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MP0 m EB D VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MN1 Q m VSS VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MP1 Q m VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MN2 m EB n1 VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MN3 n1 Q VSS VSS sg13_hv_nmos m=1 w=1.000u l=450.00n ng=1
MP2 m E p1 VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
MP3 p1 Q VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
.ENDS
