* and-or-invert test circuit on the kit's thick-oxide devices, a schematic netlist with no layout behind it
.subckt case_aoi21 A1 A2 B1 Y VDD VSS
XPA1 p A1 VDD VDD sg13_hv_pmos w=2u l=0.4u
XPA2 p A2 VDD VDD sg13_hv_pmos w=2u l=0.4u
XPB1 Y B1 p VDD sg13_hv_pmos w=2u l=0.4u
XNA1 Y A1 n VSS sg13_hv_nmos w=1u l=0.45u
XNA2 n A2 VSS VSS sg13_hv_nmos w=1u l=0.45u
XNB1 Y B1 VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends case_aoi21
