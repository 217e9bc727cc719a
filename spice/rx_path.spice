* one half-rate path: summer with its tap dac, data slicer, sr latch, 1:4 deserialiser

.subckt rx_path cp cn tapp tapn clk ck1g5 t5 t4 t3 t2 t1 t0 sp sn q qb d3 d2 d1 d0 tap_gate vb_sum vb_dac vdd vss croute=0.2f
Xsum cp cn tapp tapn sp sn itap_s vb_sum tap_gate vdd vss summer
Xdac t5 t4 t3 t2 t1 t0 vb_dac itap vdd vss dac6
Xsa sp_s sn_s clk ap an vdd vss strongarm
Xsr an_l ap_l q qb vdd vss srlatch
Xdes q_d clk ck1g5 d3 d2 d1 d0 vdd vss deser4

* routes: length in um, layer, width in minimum widths
Xr_itap itap itap_s vss route len=5 r={m4} w=1 c={croute}
Xr_sp sp sp_s vss route len=6 r={m4} w=2 c={croute}
Xr_sn sn sn_s vss route len=6 r={m4} w=2 c={croute}
Xr_ap ap ap_l vss route len=3 r={m4} w=2 c={croute}
Xr_an an an_l vss route len=3 r={m4} w=2 c={croute}
Xr_q q q_d vss route len=12 r={m4} w=2 c={croute}
.ends
