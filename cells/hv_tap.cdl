* hv_tap: NWell tie to VDD and substrate tie to VSS
.SUBCKT hv_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
