* device sets for the row-well placement

.SUBCKT row_nmos_wider VSS VDD
*.PININFO VSS:B VDD:B
Mn1 VSS VSS VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
Mn2 VSS VSS VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
Mn3 VSS VSS VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
Mp1 VDD VDD VDD VDD sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
.ENDS

.SUBCKT row_pmos_wider VSS VDD
*.PININFO VSS:B VDD:B
Mn1 VSS VSS VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
Mp1 VDD VDD VDD VDD sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
Mp2 VDD VDD VDD VDD sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
Mp3 VDD VDD VDD VDD sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
Mp4 VDD VDD VDD VDD sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
.ENDS

.SUBCKT row_nmos_fit VSS VDD
*.PININFO VSS:B VDD:B
Mn1 VSS VSS VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
Mp1 VDD VDD VDD VDD sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
.ENDS

.SUBCKT row_nmos_over VSS VDD
*.PININFO VSS:B VDD:B
Mn1 VSS VSS VSS VSS sg13_hv_nmos w=1.01u l=0.45u ng=1 m=1
Mp1 VDD VDD VDD VDD sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
.ENDS

.SUBCKT row_pmos_fit VSS VDD
*.PININFO VSS:B VDD:B
Mn1 VSS VSS VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
Mp1 VDD VDD VDD VDD sg13_hv_pmos w=2.05u l=0.4u ng=1 m=1
.ENDS

.SUBCKT row_pmos_over VSS VDD
*.PININFO VSS:B VDD:B
Mn1 VSS VSS VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
Mp1 VDD VDD VDD VDD sg13_hv_pmos w=2.06u l=0.4u ng=1 m=1
.ENDS

.SUBCKT row_narrow_nmos VSS VDD
*.PININFO VSS:B VDD:B
Mn1 VSS VSS VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
Mn2 VSS VSS VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
Mp1 VDD VDD VDD VDD sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
.ENDS
