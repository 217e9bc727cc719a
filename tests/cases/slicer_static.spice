* a cut-down lane_static, for the slicer block
.subckt route a b vss len=1 r=11.86 w=1 c=0.2f
R1 a b {len*r/w*rscale}
.ends
.subckt lane_static pad_p pad_n ck6_p ck6_n ck1g5 iref idle
+ c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 h5 h4 h3 h2 h1 h0
+ e3 e2 e1 e0 o3 o2 o1 o0 x3 x2 x1 x0 vdd vss croute=0.3f
Xterm pad_p pad_n inp_t inn_t vcm vss term
Xbias iref idle vcm_b vb_ctle_b vb_sum_b vb_dac_b vdd vss bias
Xctle inp inn cp cn c3 c2 c1 c0 vb_ctle vdd vss ctle
Xclk ck6_p ck6_n idle ckp_b ckn_b vdd vss clkbuf
Xeven cp_e cn_e qo_e qbo_e ckp_e ck1g5 t5 t4 t3 t2 t1 t0 sep sen qe qbe e3 e2 e1 e0 tap_gate vb_sum vb_dac vdd vss rx_path_static
+ croute={croute}
Xodd cp_o cn_o qe_o qbe_o ckn_o ck1g5 t5 t4 t3 t2 t1 t0 sop son qo qbo o3 o2 o1 o0 tap_gate_odd vb_sum vb_dac vdd vss rx_path_static
+ croute={croute}
Xxdec h5 h4 h3 th7 th6 th5 th4 th3 th2 th1 vdd vss err_dec
Xxdac th7 th6 th5 th4 th3 th2 th1 h2 h1 h0 vb_dac isink vb_source vdd vss err_dac
* term to ctle, wide on m6
Xr_inp inp_t inp vss route len=15 r={m6} w=4 c={croute}
Xr_inn inn_t inn vss route len=15 r={m6} w=4 c={croute}
Xr_cp cp cp_r vss route len=29 r={m6} w=2 c={croute}
Xr_qo qo qo_e vss route len=10 r={m4} w=2 c={croute}
Xr_vcm vcm_b vcm vss route len=30 r={m4} w=1 c={croute}
Xr_vbc vb_ctle_b vb_ctle vss route len=20 r={m4} w=1 c={croute}
.ends
