* a cut-down lane_static for the kickback variant
.subckt lane_static pad_p pad_n ck6_p vdd vss croute=0.2f
Xctle pad_p pad_n cp cn vdd vss ctle
Xclk ck6_p ckp_b vdd vss clkbuf
Xeven cp_e cn_e ckp_e sep sen qe qbe vdd vss rx_path_static
+ croute={croute}
* error path: a copy of the even summer
Xxsum cp_x cn_x xsp xsn isink_x vdd vss err_summer
Xxdec h5 th7 vdd vss err_dec
Xxdac th7 isink vdd vss err_dac
Xxsa xsp_s xsn_s ckp_x xap xan vdd vss strongarm
Xxsr xan_l xap_l qx qbx vdd vss srlatch
Xxdes qx_d ckp_x vdd vss deser4_front
Xr_cpe cp cp_e vss route len=2 r={m4} w=2 c={croute}
Xr_cne cn cn_e vss route len=2 r={m4} w=2 c={croute}
Xr_cpx cp cp_x vss route len=2 r={m4} w=2 c={croute}
Xr_cnx cn cn_x vss route len=2 r={m4} w=2 c={croute}
Xr_ckp ckp_b ckp vss route len=30 r={m7} w=3 c={croute}
Xr_ckpe ckp ckp_e vss route len=5 r={m5} w=2 c={croute}
Xr_ckpx ckp ckp_x vss route len=5 r={m5} w=2 c={croute}
Xr_isink isink isink_x vss route len=5 r={m4} w=1 c={croute}
Xr_xsp xsp xsp_s vss route len=6 r={m4} w=2 c={croute}
Xr_xsn xsn xsn_s vss route len=6 r={m4} w=2 c={croute}
Xr_xap xap xap_l vss route len=3 r={m4} w=2 c={croute}
Xr_xan xan xan_l vss route len=3 r={m4} w=2 c={croute}
Xr_qx qx qx_d vss route len=10 r={m4} w=2 c={croute}
* ckn dummy
Xr_cknd ckp_b ckn_d vss route len=5 r={m5} w=2 c={croute}
Xdum_sa vdd vss ckn_d dum_p dum_n vdd vss strongarm
.ends
