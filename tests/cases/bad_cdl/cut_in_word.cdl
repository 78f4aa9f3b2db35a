* hv_inv: static inverter on 3.3 V thick-oxide devices
.SUBC