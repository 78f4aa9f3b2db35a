* hv_inv supply energy per edge with no load, second simulation
.lib {models} mos_tt
.temp 25
.include {netlist}
xdut a y vdd vss hv_inv
vdd vdd 0 3.3
vss vss 0 0
* 0.1 ns from 20% to 80% is 0.1667 ns from rail to rail
va a 0 pulse(0 3.3 5n 0.16667n 0.16667n 20n 50n)
.tran 2p 50n
.control
run
meas tran energy_output_fall integ i(vdd) from=5n to=25n
meas tran energy_output_rise integ i(vdd) from=25n to=49n
let fall = -3.3 * energy_output_fall
let rise = -3.3 * energy_output_rise
print fall rise
.endc
.end
