* ierl_hv_buf variants at the edges of the NMOS region and of the shared diffusion

.SUBCKT ierl_tall_cap A A_N X X_N PC PCN VDD VSS
*.PININFO A:I A_N:I X:O X_N:O PC:B PCN:B VDD:B VSS:B
MP1 X X_N PC VDD sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
MP2 X_N X PC VDD sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
MN1 X X_N VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN2 X_N X VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN3 X A C3 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN4 X_N A_N C4 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN5 NA PC X VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MN6 PC NA X VSS sg13_hv_nmos w=2.0u l=0.45u ng=2 m=1
MN7 NB PC X_N VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MN8 PC NB X_N VSS sg13_hv_nmos w=2.0u l=0.45u ng=2 m=1
MN9 C3 PCN PC VSS sg13_hv_nmos w=3.0u l=0.45u ng=3 m=1
MN10 C4 PCN PC VSS sg13_hv_nmos w=3.0u l=0.45u ng=3 m=1
MCA VSS NA VSS VSS sg13_hv_nmos w=1.01u l=0.7u ng=1 m=1
MCB VSS NB VSS VSS sg13_hv_nmos w=1.0u l=0.7u ng=1 m=1
MN13 NA X_N VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MN14 NB X VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
.ENDS

.SUBCKT ierl_narrow_chain A A_N X X_N PC PCN VDD VSS
*.PININFO A:I A_N:I X:O X_N:O PC:B PCN:B VDD:B VSS:B
MP1 X X_N PC VDD sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
MP2 X_N X PC VDD sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
MN1 X X_N VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN2 X_N X VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN3 X A C3 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN4 X_N A_N C4 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN5 NA PC X VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MN6 PC NA X VSS sg13_hv_nmos w=2.0u l=0.45u ng=2 m=1
MN7 NB PC X_N VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MN8 PC NB X_N VSS sg13_hv_nmos w=2.0u l=0.45u ng=2 m=1
MN9 C3 PCN PC VSS sg13_hv_nmos w=3.0u l=0.45u ng=3 m=1
MN10 C4 PCN PC VSS sg13_hv_nmos w=2.7u l=0.45u ng=3 m=1
MCA VSS NA VSS VSS sg13_hv_nmos w=1.0u l=0.7u ng=1 m=1
MCB VSS NB VSS VSS sg13_hv_nmos w=1.0u l=0.7u ng=1 m=1
MN13 NA X_N VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MN14 NB X VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
.ENDS

.SUBCKT ierl_narrow_latch A A_N X X_N PC PCN VDD VSS
*.PININFO A:I A_N:I X:O X_N:O PC:B PCN:B VDD:B VSS:B
MP1 X X_N PC VDD sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
MP2 X_N X PC VDD sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
MN1 X X_N VSS VSS sg13_hv_nmos w=0.9u l=0.45u ng=1 m=1
MN2 X_N X VSS VSS sg13_hv_nmos w=0.9u l=0.45u ng=1 m=1
MN3 X A C3 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN4 X_N A_N C4 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN5 NA PC X VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MN6 PC NA X VSS sg13_hv_nmos w=2.0u l=0.45u ng=2 m=1
MN7 NB PC X_N VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MN8 PC NB X_N VSS sg13_hv_nmos w=2.0u l=0.45u ng=2 m=1
MN9 C3 PCN PC VSS sg13_hv_nmos w=3.0u l=0.45u ng=3 m=1
MN10 C4 PCN PC VSS sg13_hv_nmos w=3.0u l=0.45u ng=3 m=1
MCA VSS NA VSS VSS sg13_hv_nmos w=1.0u l=0.7u ng=1 m=1
MCB VSS NB VSS VSS sg13_hv_nmos w=1.0u l=0.7u ng=1 m=1
MN13 NA X_N VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MN14 NB X VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
.ENDS
