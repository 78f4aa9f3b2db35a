* hv_inv variants at the edges of the row template

.SUBCKT hv_inv_long_pmos A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=2.0u l=0.46u ng=1 m=1
.ENDS

.SUBCKT hv_inv_pmos_fit A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=2.05u l=0.4u ng=1 m=1
.ENDS

.SUBCKT hv_inv_pmos_over A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=2.06u l=0.4u ng=1 m=1
.ENDS

.SUBCKT hv_inv_nmos_over A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=1.01u l=0.45u ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
.ENDS

.SUBCKT hv_inv_wide_nmos_gate A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=1.0u l=0.5u ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
.ENDS
