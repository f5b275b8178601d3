* hv_tap_1: an NWell tie to VDD and a substrate tie to VSS, one site wide
.SUBCKT hv_tap_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
