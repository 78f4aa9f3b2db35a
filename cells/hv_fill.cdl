* hv_fill: one-site filler, row well and rails only
.SUBCKT hv_fill VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
