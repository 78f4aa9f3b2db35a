* device sets for the nwell island of the clock-well placement
* two devices of a kind go one to the lower row and one to the flipped upper row

.SUBCKT clock_fit PC VSS
*.PININFO PC:B VSS:B
Mp1 PC PC PC PC sg13_hv_pmos w=3.5u l=0.4u ng=2 m=1
Mp2 PC PC PC PC sg13_hv_pmos w=3.5u l=0.4u ng=2 m=1
Mn1 PC PC VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
Mn2 PC PC VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
.ENDS

.SUBCKT clock_nmos_over_first PC VSS
*.PININFO PC:B VSS:B
Mp1 PC PC PC PC sg13_hv_pmos w=3.5u l=0.4u ng=2 m=1
Mp2 PC PC PC PC sg13_hv_pmos w=3.5u l=0.4u ng=2 m=1
Mn1 PC PC VSS VSS sg13_hv_nmos w=1.01u l=0.45u ng=1 m=1
Mn2 PC PC VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
.ENDS

.SUBCKT clock_nmos_over_last PC VSS
*.PININFO PC:B VSS:B
Mp1 PC PC PC PC sg13_hv_pmos w=3.5u l=0.4u ng=2 m=1
Mp2 PC PC PC PC sg13_hv_pmos w=3.5u l=0.4u ng=2 m=1
Mn1 PC PC VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
Mn2 PC PC VSS VSS sg13_hv_nmos w=1.01u l=0.45u ng=1 m=1
.ENDS

.SUBCKT clock_pmos_fit_first PC VSS
*.PININFO PC:B VSS:B
Mp1 PC PC PC PC sg13_hv_pmos w=2.05u l=0.4u ng=1 m=1
Mp2 PC PC PC PC sg13_hv_pmos w=1.5u l=0.4u ng=1 m=1
Mn1 PC PC VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
Mn2 PC PC VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
.ENDS

.SUBCKT clock_pmos_fit_last PC VSS
*.PININFO PC:B VSS:B
Mp1 PC PC PC PC sg13_hv_pmos w=1.5u l=0.4u ng=1 m=1
Mp2 PC PC PC PC sg13_hv_pmos w=2.05u l=0.4u ng=1 m=1
Mn1 PC PC VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
Mn2 PC PC VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
.ENDS

.SUBCKT clock_pmos_over_first PC VSS
*.PININFO PC:B VSS:B
Mp1 PC PC PC PC sg13_hv_pmos w=2.06u l=0.4u ng=1 m=1
Mp2 PC PC PC PC sg13_hv_pmos w=1.5u l=0.4u ng=1 m=1
Mn1 PC PC VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
Mn2 PC PC VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
.ENDS

.SUBCKT clock_pmos_over_last PC VSS
*.PININFO PC:B VSS:B
Mp1 PC PC PC PC sg13_hv_pmos w=1.5u l=0.4u ng=1 m=1
Mp2 PC PC PC PC sg13_hv_pmos w=2.06u l=0.4u ng=1 m=1
Mn1 PC PC VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
Mn2 PC PC VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
.ENDS

.SUBCKT clock_one_pmos PC VSS
*.PININFO PC:B VSS:B
Mp1 PC PC PC PC sg13_hv_pmos w=1.75u l=0.4u ng=1 m=1
Mn1 PC PC VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
Mn2 PC PC VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
.ENDS

.SUBCKT clock_no_nmos PC
*.PININFO PC:B
Mp1 PC PC PC PC sg13_hv_pmos w=1.75u l=0.4u ng=1 m=1
.ENDS

.SUBCKT clock_no_pmos PC VSS
*.PININFO PC:B VSS:B
Mn1 PC PC VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
.ENDS
