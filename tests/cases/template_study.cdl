* device sets of the template study, at the sizes of the architecture
* connections follow the architecture's device lists, no wiring is drawn
* n9 and n10 carry 3.0 um as three fingers, because a 1.5 um finger is taller
* than the 1.0 um NMOS region of the 12-track row

.SUBCKT ierl_hv_buf_study A A_N X X_N PC PCN VDD VSS
*.PININFO A:I A_N:I X:O X_N:O PC:B PCN:B VDD:B VSS:B
Mp1 X X_N PC VDD sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
Mp2 X_N X PC VDD sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
Mn1 X X_N VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
Mn2 X_N X VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
Mn3 X A C3 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
Mn4 X_N A_N C4 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
Mn5 NA PC X VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
Mn6 PC NA X VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
Mn7 NB PC X_N VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
Mn8 PC NB X_N VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
Mn9 C3 PCN PC VSS sg13_hv_nmos w=3.0u l=0.45u ng=3 m=1
Mn10 C4 PCN PC VSS sg13_hv_nmos w=3.0u l=0.45u ng=3 m=1
.ENDS

.SUBCKT heerl_hv_buf_study A A_N X X_N PC PCX VDD VSS
*.PININFO A:I A_N:I X:O X_N:O PC:B PCX:B VDD:B VSS:B
Mmp1 X X_N PC PC sg13_hv_pmos w=3.5u l=0.4u ng=2 m=1
Mmp2 X_N X PC PC sg13_hv_pmos w=3.5u l=0.4u ng=2 m=1
Mmn1 X X_N S1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
Mmn2 X_N X S2 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
Mmn3 PC A X VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
Mmn4 PC A_N X_N VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
Mmn5 X X_N PC VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
Mmn6 X_N X PC VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
Mmn7 S1 PCX VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
Mmn8 S2 PCX VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
.ENDS
