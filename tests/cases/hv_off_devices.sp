* hv_inv leakage, second simulation: each off device of the extracted inverter on its own
* sizes, areas and pre_layout=0 as in the extracted netlist, because pre_layout=1 lengthens the
* overlap in the model and nearly doubles the PMOS off current
.lib {models} mos_tt
.temp 25
xn dn 0 0 0 sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
xp dp vdd vdd vdd sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.4u pre_layout=0
vdd vdd 0 3.3
vdn dn 0 3.3
vdp dp 0 0
.control
op
let nmos_off = 3.3 * -i(vdn)
let pmos_off = 3.3 * i(vdp)
print nmos_off pmos_off
.endc
.end
