* ierl_hv_buf, extracted devices of the recovery probe and some of their neighbours
.subckt ierl_hv_buf A A_N X X_N PC PCN VDD VSS
X0 VSS na VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=10.568p ps=49.76u w=1u l=0.7u pre_layout=0
X1 PC nb X_N VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X2 VSS X X_N VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X3 X X_N VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X4 X_N A_N c4 VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X5 X X_N PC VDD sg13_hv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.4u pre_layout=0
X7 X_N PC nb VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.45u pre_layout=0
X9 PC PCN c3 VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X10 c4 PCN PC VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X11 PC X X_N VDD sg13_hv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.4u pre_layout=0
X12 PC PCN c4 VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X14 c3 A X VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X15 c4 PCN PC VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
Cw18 A_N X_N 1.0157e-15
Cw21 PC PCN 1.75143e-15
Cw29 PC c4 2.2192e-16
.ends
