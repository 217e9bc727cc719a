* one half-rate path: summer with its tap dac, data slicer, sr latch, 1:4 deserialiser

.subckt rx_path cp cn tapp tapn clk ck1g5 t5 t4 t3 t2 t1 t0 sp sn q qb d3 d2 d1 d0 tap_gate vb_sum vb_dac vdd vss croute=0.2f
Xsum cp cn tapp tapn sp sn itap vb_sum tap_gate vdd vss summer
Xdac t5 t4 t3 t2 t1 t0 vb_dac itap vdd vss dac6
Xsa sp sn clk ap an vdd vss strongarm
Xsr an ap q qb vdd vss srlatch
Xdes q clk ck1g5 d3 d2 d1 d0 vdd vss deser4

* routes
Citap itap vss {5*croute*cscale}
Csp sp vss {6*croute*cscale}
Csn sn vss {6*croute*cscale}
Cap ap vss {3*croute*cscale}
Can an vss {3*croute*cscale}
Cq q vss {12*croute*cscale}
Cqb qb vss {8*croute*cscale}
.ends
