* hv_inv: four-stage static chain, the reference of the pipeline bench

.param tr=20n

* ref is a timing reference in phase with PC of the power-clocked chain and loads nothing
vref ref 0 sin({vdd/2} {-vdd/2} {1/(2*tr)} 0 0 90)
vdd vdd 0 {vdd}
x1 d y1 vdd 0 hv_inv
x2 y1 y2 vdd 0 hv_inv
x3 y2 y3 vdd 0 hv_inv
x4 y3 y4 vdd 0 hv_inv
c1 y1 0 20f
c2 y2 0 20f
c3 y3 0 20f
c4 y4 0 20f

* the data of the pipeline bench, with edges of 0.5 ns centred where PCN is at 0 V, as a
* static driver would give them
vd d 0 pwl(0 0 {1*tr-0.25n} 0 {1*tr+0.25n} {vdd} {5*tr-0.25n} {vdd} {5*tr+0.25n} 0
+ {9*tr-0.25n} 0 {9*tr+0.25n} {vdd} {11*tr-0.25n} {vdd} {11*tr+0.25n} 0 {13*tr-0.25n} 0
+ {13*tr+0.25n} {vdd} {17*tr-0.25n} {vdd} {17*tr+0.25n} 0)

.option method=gear
.tran {tr/200} {29*tr}
* quit ends the run after the control block, which ngspice -b would otherwise follow with
* a second run of the same analysis
.control
run
wrdata pipeline.txt v(ref) v(vdd) v(d) v(y1) v(y2) v(y3) v(y4) i(vdd)
quit
.endc

* energy window of benches/pipeline.sp, checked against it by andorcheck/pipeline.py
.param energy_from=4 energy_to=22
.meas tran energy_vdd_meas_j integ par('-v(vdd)*i(vdd)') from={energy_from*tr} to={energy_to*tr}
.end
