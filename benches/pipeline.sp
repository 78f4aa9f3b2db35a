* ierl_hv_buf: four-stage pipeline on a two-phase sinusoidal power clock

.param tr=20n cadd=0

* cadd adds to the deliberate capacitance of nodes A and B of every stage, for the window sweep
ca1 x1.na 0 {cadd}
cb1 x1.nb 0 {cadd}
ca2 x2.na 0 {cadd}
cb2 x2.nb 0 {cadd}
ca3 x3.na 0 {cadd}
cb3 x3.nb 0 {cadd}
ca4 x4.na 0 {cadd}
cb4 x4.nb 0 {cadd}

* stages on alternating phases, 20 fF on every output
vpc pc 0 sin({vdd/2} {-vdd/2} {1/(2*tr)} 0 0 90)
vpcn pcn 0 sin({vdd/2} {vdd/2} {1/(2*tr)} 0 0 90)
vdd vdd 0 {vdd}
vss1 vss1 0 0
vss2 vss2 0 0
vss3 vss3 0 0
vss4 vss4 0 0
x1 a a_n x1 x1_n pc pcn vdd vss1 ierl_hv_buf
x2 x1 x1_n x2 x2_n pcn pc vdd vss2 ierl_hv_buf
x3 x2 x2_n x3 x3_n pc pcn vdd vss3 ierl_hv_buf
x4 x3 x3_n x4 x4_n pcn pc vdd vss4 ierl_hv_buf
c1 x1 0 20f
c1n x1_n 0 20f
c2 x2 0 20f
c2n x2_n 0 20f
c3 x3 0 20f
c3n x3_n 0 20f
c4 x4 0 20f
c4n x4_n 0 20f

* data 0 1 1 0 0 1 0 1 1 0 0 0, one item per clock period, changing while PCN is at 0 V
vd d 0 pwl(0 0 {tr-1p} 0 {tr} 1 {5*tr-1p} 1 {5*tr} 0 {9*tr-1p} 0 {9*tr} 1
+ {11*tr-1p} 1 {11*tr} 0 {13*tr-1p} 0 {13*tr} 1 {17*tr-1p} 1 {17*tr} 0)
ba a 0 v=v(d)*v(pcn)
ban a_n 0 v=(1-v(d))*v(pcn)

.option method=gear
.tran {tr/200} {29*tr}
* quit ends the run after the control block, which ngspice -b would otherwise follow with
* a second run of the same analysis
.control
run
wrdata pipeline.txt v(pc) v(pcn) v(d) v(x1) v(x1_n) v(x2) v(x2_n) v(x3) v(x3_n) v(x4) v(x4_n) i(vpc) i(vpcn) i(vss1) i(vss2) i(vss3) i(vss4)
quit
.endc

* energy window 4T to 22T in ramp times, nine clock periods after the chain starts up, and the
* item n whose residual at X_N of stage 4 is measured at the trough (2n + 5)T, both read by
* andorcheck/pipeline.py
.param energy_from=4 energy_to=22 residual_item=6

* checks of the post-processing
.meas tran residual_meas_v find v(x4_n) at={(2*residual_item+5)*tr}
.meas tran delay_meas_s trig v(pc) val={vdd/2} rise=2 targ v(x1) val={vdd/2} rise=1
.meas tran energy_pc_meas_j integ par('-v(pc)*i(vpc)') from={energy_from*tr} to={energy_to*tr}
.meas tran energy_vss1_meas_j integ par('v(pc)*i(vss1)') from={energy_from*tr} to={energy_to*tr}
.end
