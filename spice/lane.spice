* receive lane: termination, ctle, even and odd paths, error path, clock buffers, bias

.subckt lane pad_p pad_n ck6_p ck6_n ck1g5 iref idle
+ c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 h5 h4 h3 h2 h1 h0
+ e3 e2 e1 e0 o3 o2 o1 o0 x3 x2 x1 x0 vdd vss croute=0.2f
Xterm pad_p pad_n inp_t inn_t vcm vss term
Xbias iref idle vcm_b vb_ctle_b vb_sum_b vb_dac_b vdd vss bias
Xctle inp inn cp cn c3 c2 c1 c0 vb_ctle vdd vss ctle
Xclk ck6_p ck6_n idle ckp_b ckn_b vdd vss clkbuf

* even path decides on ckp, its tap from the odd latch
Xeven cp_e cn_e qo_e qbo_e ckp_e ck1g5 t5 t4 t3 t2 t1 t0 sep sen qe qbe e3 e2 e1 e0 tap_gate vb_sum vb_dac vdd vss rx_path
+ croute={croute}

* odd path decides on ckn, its tap from the even latch
Xodd cp_o cn_o qe_o qbe_o ckn_o ck1g5 t5 t4 t3 t2 t1 t0 sop son qo qbo o3 o2 o1 o0 tap_gate_odd vb_sum vb_dac vdd vss rx_path
+ croute={croute}

* error path: a copy of the even summer less h, with the even summer's tap current, decided on ckp
Xxsum cp_x cn_x qo_x qbo_x xsp xsn tap_gate_x isink_x vb_source_x vb_sum vdd vss err_summer
Xxdec h5 h4 h3 th7 th6 th5 th4 th3 th2 th1 vdd vss err_dec
Xxdac th7 th6 th5 th4 th3 th2 th1 h2 h1 h0 vb_dac isink vb_source vdd vss err_dac
Xxsa xsp_s xsn_s ckp_x xap xan vdd vss strongarm
Xxsr xan_l xap_l qx qbx vdd vss srlatch
Xxdes qx_d ckp_x ck1g5 x3 x2 x1 x0 vdd vss deser4

* routes from the floorplan sketch: length in um, layer, width in minimum widths
* term to ctle, wide on m6 because it sits in series with the ctle's input gates
Xr_inp inp_t inp vss route len=15 r={m6} w=4 c={croute}
Xr_inn inn_t inn vss route len=15 r={m6} w=4 c={croute}

* ctle to the summer row on m6, then a spur to each summer; two widths boost as much as four at ss_hot
Xr_cp cp cp_r vss route len=29 r={m6} w=2 c={croute}
Xr_cn cn cn_r vss route len=29 r={m6} w=2 c={croute}
Xr_cpe cp_r cp_e vss route len=2 r={m4} w=2 c={croute}
Xr_cne cn_r cn_e vss route len=2 r={m4} w=2 c={croute}
Xr_cpo cp_r cp_o vss route len=2 r={m4} w=2 c={croute}
Xr_cno cn_r cn_o vss route len=2 r={m4} w=2 c={croute}
Xr_cpx cp_r cp_x vss route len=2 r={m4} w=2 c={croute}
Xr_cnx cn_r cn_x vss route len=2 r={m4} w=2 c={croute}

* clocks on m7 from clkbuf to the slicer row, then a spur to each path
Xr_ckp ckp_b ckp vss route len=30 r={m7} w=3 c={croute}
Xr_ckn ckn_b ckn vss route len=30 r={m7} w=3 c={croute}
Xr_ckpe ckp ckp_e vss route len=5 r={m5} w=2 c={croute}
Xr_ckpx ckp ckp_x vss route len=5 r={m5} w=2 c={croute}
Xr_ckno ckn ckn_o vss route len=5 r={m5} w=2 c={croute}

* ckn dummy: ckp's second path as a clock load, a strongarm that decides 1 every cycle and a
* deserialiser's first two clock inverters, on a spur like the others, so both trunks end alike
Xr_cknd ckn ckn_d vss route len=5 r={m5} w=2 c={croute}
Xdum_sa vdd vss ckn_d dum_p dum_n vdd vss strongarm
Xdum_ck1 ckn_d vdd vss dum_a INVx1_ASAP7_75t_L
Xdum_ck2 dum_a vdd vss dum_c INVx1_ASAP7_75t_L

* latch outputs to the opposite summer's tap
Xr_qo qo qo_e vss route len=10 r={m4} w=2 c={croute}
Xr_qbo qbo qbo_e vss route len=10 r={m4} w=2 c={croute}
Xr_qe qe qe_o vss route len=10 r={m4} w=2 c={croute}
Xr_qbe qbe qbe_o vss route len=10 r={m4} w=2 c={croute}
Xr_qox qo_e qo_x vss route len=10 r={m4} w=2 c={croute}
Xr_qbox qbo_e qbo_x vss route len=10 r={m4} w=2 c={croute}

* error path: even tap gate, threshold current, slicer, latch and deserialiser
Xr_tg tap_gate tap_gate_x vss route len=10 r={m4} w=1 c={croute}
Xr_isink isink isink_x vss route len=5 r={m4} w=1 c={croute}
Xr_vbs vb_source vb_source_x vss route len=5 r={m4} w=1 c={croute}
Xr_xsp xsp xsp_s vss route len=6 r={m4} w=2 c={croute}
Xr_xsn xsn xsn_s vss route len=6 r={m4} w=2 c={croute}
Xr_xap xap xap_l vss route len=3 r={m4} w=2 c={croute}
Xr_xan xan xan_l vss route len=3 r={m4} w=2 c={croute}
Xr_qx qx qx_d vss route len=10 r={m4} w=2 c={croute}

* bias lines
Xr_vcm vcm_b vcm vss route len=30 r={m4} w=1 c={croute}
Xr_vbc vb_ctle_b vb_ctle vss route len=20 r={m4} w=1 c={croute}
Xr_vbsum vb_sum_b vb_sum vss route len=30 r={m4} w=1 c={croute}
Xr_vbd vb_dac_b vb_dac vss route len=40 r={m4} w=1 c={croute}
.ends
