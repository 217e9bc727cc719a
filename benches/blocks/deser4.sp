deser4 bit order, latency, margins and power, fed by the lane's slicers and latches
.include header.spice
.include cells.spice
.include ../../spice/routes.spice
.include ../../spice/rx_path.spice
.include ../../../benches/blocks/clock_tree.spice

.param period={1/6e9} edge=15p
* differential input of each summer, through the ctle load resistance at the ctle output common mode
.param vin=50m cm=0.5 rsource={600*rscale}

vdd vdd 0 {vdd}
vdde vdde 0 {vdd}
iref vdd iref 20u
vidle idle 0 0
xbias iref idle vcm vb_ctle vb_sum_b vb_dac_b vdd 0 bias

* bench clocks through 100 ohm, ck1g5 rising with every fourth ck6_p rising edge
vckp ck6_ps 0 pulse(0 {vdd} 100p {edge} {edge} {period/2-edge} {period})
vckn ck6_ns 0 pulse({vdd} 0 100p {edge} {edge} {period/2-edge} {period})
vck1 ck1g5_s 0 pulse(0 {vdd} 100p {edge} {edge} {2*period-edge} {4*period})
rckp ck6_ps ck6_p 100
rckn ck6_ns ck6_n 100
rck1 ck1g5_s ck1g5 100
xclk ck6_p ck6_n idle ckp ckn vdd 0 clkbuf
xtree ckp ckn ckp_e ckp_x ckn_o vdd 0 clock_tree croute={croute}

* data: even bits 10110010 11100101 00110 decided on ckp rising edges from 100 ps,
* odd bits 01101000 11011100 10100 half a cycle later, each bit centred on its
* sampling edge at the summer output
vep bep 0 pwl(0 {cm+vin/2} 201.67p {cm+vin/2} 221.67p {cm-vin/2} 368.34p {cm-vin/2} 388.34p {cm+vin/2}
+ 701.67p {cm+vin/2} 721.67p {cm-vin/2} 1035.00p {cm-vin/2} 1055.00p {cm+vin/2} 1201.67p {cm+vin/2}
+ 1221.67p {cm-vin/2} 1368.34p {cm-vin/2} 1388.34p {cm+vin/2} 1868.34p {cm+vin/2} 1888.34p {cm-vin/2}
+ 2201.67p {cm-vin/2} 2221.67p {cm+vin/2} 2368.34p {cm+vin/2} 2388.34p {cm-vin/2} 2535.00p {cm-vin/2}
+ 2555.00p {cm+vin/2} 2701.67p {cm+vin/2} 2721.67p {cm-vin/2} 3035.00p {cm-vin/2} 3055.00p {cm+vin/2}
+ 3368.34p {cm+vin/2} 3388.34p {cm-vin/2})
ven ben 0 pwl(0 {cm-vin/2} 201.67p {cm-vin/2} 221.67p {cm+vin/2} 368.34p {cm+vin/2} 388.34p {cm-vin/2}
+ 701.67p {cm-vin/2} 721.67p {cm+vin/2} 1035.00p {cm+vin/2} 1055.00p {cm-vin/2} 1201.67p {cm-vin/2}
+ 1221.67p {cm+vin/2} 1368.34p {cm+vin/2} 1388.34p {cm-vin/2} 1868.34p {cm-vin/2} 1888.34p {cm+vin/2}
+ 2201.67p {cm+vin/2} 2221.67p {cm-vin/2} 2368.34p {cm-vin/2} 2388.34p {cm+vin/2} 2535.00p {cm+vin/2}
+ 2555.00p {cm-vin/2} 2701.67p {cm-vin/2} 2721.67p {cm+vin/2} 3035.00p {cm+vin/2} 3055.00p {cm-vin/2}
+ 3368.34p {cm-vin/2} 3388.34p {cm+vin/2})
vop bop 0 pwl(0 {cm-vin/2} 285.00p {cm-vin/2} 305.00p {cm+vin/2} 618.34p {cm+vin/2} 638.34p {cm-vin/2}
+ 785.00p {cm-vin/2} 805.00p {cm+vin/2} 951.67p {cm+vin/2} 971.67p {cm-vin/2} 1451.67p {cm-vin/2}
+ 1471.67p {cm+vin/2} 1785.00p {cm+vin/2} 1805.00p {cm-vin/2} 1951.67p {cm-vin/2} 1971.67p {cm+vin/2}
+ 2451.67p {cm+vin/2} 2471.67p {cm-vin/2} 2785.00p {cm-vin/2} 2805.00p {cm+vin/2} 2951.67p {cm+vin/2}
+ 2971.67p {cm-vin/2} 3118.34p {cm-vin/2} 3138.34p {cm+vin/2} 3285.00p {cm+vin/2} 3305.00p {cm-vin/2})
von bon 0 pwl(0 {cm+vin/2} 285.00p {cm+vin/2} 305.00p {cm-vin/2} 618.34p {cm-vin/2} 638.34p {cm+vin/2}
+ 785.00p {cm+vin/2} 805.00p {cm-vin/2} 951.67p {cm-vin/2} 971.67p {cm+vin/2} 1451.67p {cm+vin/2}
+ 1471.67p {cm-vin/2} 1785.00p {cm-vin/2} 1805.00p {cm+vin/2} 1951.67p {cm+vin/2} 1971.67p {cm-vin/2}
+ 2451.67p {cm-vin/2} 2471.67p {cm+vin/2} 2785.00p {cm+vin/2} 2805.00p {cm-vin/2} 2951.67p {cm-vin/2}
+ 2971.67p {cm+vin/2} 3118.34p {cm+vin/2} 3138.34p {cm-vin/2} 3285.00p {cm-vin/2} 3305.00p {cm+vin/2})
rep bep cp_t {rsource}
ren ben cn_t {rsource}
rop bop cpo_t {rsource}
ron bon cno_t {rsource}

* even path written out, so its deser4 has its own supply for the power figure
xsume cp_e cn_e do_e dob_e sep sen itap_s vb_sum tg_even vdd 0 summer
xdace 0 0 0 0 0 0 vb_dac itap_e vdd 0 dac6
xsae sep_s sen_s ckp_e ape ane vdd 0 strongarm
xle ane_l ape_l de deb vdd 0 srlatch
xde de_d ckp_e ck1g5 qe3 qe2 qe1 qe0 vdde 0 deser4
xr_itap itap_e itap_s 0 route len=5 r={m4} w=1 c={croute}
xr_sp sep sep_s 0 route len=6 r={m4} w=2 c={croute}
xr_sn sen sen_s 0 route len=6 r={m4} w=2 c={croute}
xr_ap ape ape_l 0 route len=3 r={m4} w=2 c={croute}
xr_an ane ane_l 0 route len=3 r={m4} w=2 c={croute}
xr_q de de_d 0 route len=12 r={m4} w=2 c={croute}

* odd and error paths, tap codes 0
xodd cp_o cn_o de_o deb_o ckn_o ck1g5 0 0 0 0 0 0 sop son do dob qo3 qo2 qo1 qo0 tg_odd vb_sum vb_dac vdd 0 rx_path croute={croute}
xerr cp_x cn_x do_x dob_x ckp_x ck1g5 0 0 0 0 0 0 sxp sxn qx qbx qx3 qx2 qx1 qx0 tg_err vb_sum vb_dac vdd 0 rx_path croute={croute}

* routes of the lane top, each summer pair behind the ctle's trunk and spur
xr_cp cp_t cp_r 0 route len=29 r={m6} w=2 c={croute}
xr_cn cn_t cn_r 0 route len=29 r={m6} w=2 c={croute}
xr_cpe cp_r cp_e 0 route len=2 r={m4} w=2 c={croute}
xr_cne cn_r cn_e 0 route len=2 r={m4} w=2 c={croute}
xr_cpx cp_r cp_x 0 route len=2 r={m4} w=2 c={croute}
xr_cnx cn_r cn_x 0 route len=2 r={m4} w=2 c={croute}
xr_cpo_t cpo_t cpo_r 0 route len=29 r={m6} w=2 c={croute}
xr_cno_t cno_t cno_r 0 route len=29 r={m6} w=2 c={croute}
xr_cpo cpo_r cp_o 0 route len=2 r={m4} w=2 c={croute}
xr_cno cno_r cn_o 0 route len=2 r={m4} w=2 c={croute}
xr_qo do do_e 0 route len=10 r={m4} w=2 c={croute}
xr_qbo dob dob_e 0 route len=10 r={m4} w=2 c={croute}
xr_qe de de_o 0 route len=10 r={m4} w=2 c={croute}
xr_qbe deb deb_o 0 route len=10 r={m4} w=2 c={croute}
xr_qox do_e do_x 0 route len=10 r={m4} w=2 c={croute}
xr_qbox dob_e dob_x 0 route len=10 r={m4} w=2 c={croute}
xr_vbsum vb_sum_b vb_sum 0 route len=30 r={m4} w=1 c={croute}
xr_vbd vb_dac_b vb_dac 0 route len=40 r={m4} w=1 c={croute}

* word capture flops of the logic on ck1g5, 5 um from each output
.subckt capture ck d vdd vss
xflop ck d_f qn vdd vss DFFHQNx1_ASAP7_75t_L
xr_d d d_f vss route len=5 r={m4} w=1 c={croute}
.ends
xce3 ck1g5 qe3 vdd 0 capture
xce2 ck1g5 qe2 vdd 0 capture
xce1 ck1g5 qe1 vdd 0 capture
xce0 ck1g5 qe0 vdd 0 capture
xco3 ck1g5 qo3 vdd 0 capture
xco2 ck1g5 qo2 vdd 0 capture
xco1 ck1g5 qo1 vdd 0 capture
xco0 ck1g5 qo0 vdd 0 capture
xcx3 ck1g5 qx3 vdd 0 capture
xcx2 ck1g5 qx2 vdd 0 capture
xcx1 ck1g5 qx1 vdd 0 capture
xcx0 ck1g5 qx0 vdd 0 capture

* the kit flops' operating point needs gmin stepping, which ngspice does by itself
.tran 1p 3.5n 0 1p

* word check at the rx_logic sampling edge, one ck1g5 cycle after the loading edge
.meas tran ve2_0 find v(qe0) at=2107.50p
.meas tran ve2_1 find v(qe1) at=2107.50p
.meas tran ve2_2 find v(qe2) at=2107.50p
.meas tran ve2_3 find v(qe3) at=2107.50p
.meas tran vo2_0 find v(qo0) at=2107.50p
.meas tran vo2_1 find v(qo1) at=2107.50p
.meas tran vo2_2 find v(qo2) at=2107.50p
.meas tran vo2_3 find v(qo3) at=2107.50p
.meas tran ve3_0 find v(qe0) at=2774.17p
.meas tran ve3_1 find v(qe1) at=2774.17p
.meas tran ve3_2 find v(qe2) at=2774.17p
.meas tran ve3_3 find v(qe3) at=2774.17p
.meas tran vo3_0 find v(qo0) at=2774.17p
.meas tran vo3_1 find v(qo1) at=2774.17p
.meas tran vo3_2 find v(qo2) at=2774.17p
.meas tran vo3_3 find v(qo3) at=2774.17p
.meas tran ve4_0 find v(qe0) at=3440.83p
.meas tran ve4_1 find v(qe1) at=3440.83p
.meas tran ve4_2 find v(qe2) at=3440.83p
.meas tran ve4_3 find v(qe3) at=3440.83p
.meas tran vo4_0 find v(qo0) at=3440.83p
.meas tran vo4_1 find v(qo1) at=3440.83p
.meas tran vo4_2 find v(qo2) at=3440.83p
.meas tran vo4_3 find v(qo3) at=3440.83p

* error path words, which repeat the even path's
.meas tran vx2_0 find v(qx0) at=2107.50p
.meas tran vx2_1 find v(qx1) at=2107.50p
.meas tran vx2_2 find v(qx2) at=2107.50p
.meas tran vx2_3 find v(qx3) at=2107.50p
.meas tran vx3_0 find v(qx0) at=2774.17p
.meas tran vx3_1 find v(qx1) at=2774.17p
.meas tran vx3_2 find v(qx2) at=2774.17p
.meas tran vx3_3 find v(qx3) at=2774.17p
.meas tran vx4_0 find v(qx0) at=3440.83p
.meas tran vx4_1 find v(qx1) at=3440.83p
.meas tran vx4_2 find v(qx2) at=3440.83p
.meas tran vx4_3 find v(qx3) at=3440.83p

.meas tran mismatch_even param='(ve2_0 > vdd/2)+(ve2_1 < vdd/2)+(ve2_2 > vdd/2)+(ve2_3 < vdd/2)+(ve3_0 < vdd/2)+(ve3_1 < vdd/2)+(ve3_2 > vdd/2)+(ve3_3 > vdd/2)+(ve4_0 < vdd/2)+(ve4_1 > vdd/2)+(ve4_2 < vdd/2)+(ve4_3 > vdd/2)'
.meas tran mismatch_odd param='(vo2_0 < vdd/2)+(vo2_1 > vdd/2)+(vo2_2 > vdd/2)+(vo2_3 > vdd/2)+(vo3_0 < vdd/2)+(vo3_1 < vdd/2)+(vo3_2 > vdd/2)+(vo3_3 < vdd/2)+(vo4_0 < vdd/2)+(vo4_1 < vdd/2)+(vo4_2 > vdd/2)+(vo4_3 > vdd/2)'

.meas tran mismatch_error param='(vx2_0 > vdd/2)+(vx2_1 < vdd/2)+(vx2_2 > vdd/2)+(vx2_3 < vdd/2)+(vx3_0 < vdd/2)+(vx3_1 < vdd/2)+(vx3_2 > vdd/2)+(vx3_3 > vdd/2)+(vx4_0 < vdd/2)+(vx4_1 > vdd/2)+(vx4_2 < vdd/2)+(vx4_3 > vdd/2)'

* latency of even bit 8 and odd bit 11 from the latch output to q3
.meas tran tde when v(de)='vdd/2' rise=1 td=1433.33p
.meas tran tqe when v(qe3)='vdd/2' rise=1 td=1433.33p
.meas tran tdo when v(do)='vdd/2' rise=1 td=1933.33p
.meas tran tqo when v(qo3)='vdd/2' rise=1 td=2100.00p
.meas tran tck1 when v(ck1g5)='vdd/2' rise=1 td=1423.33p
.meas tran latency_even_ps param='(tqe-tde)*1e12'
.meas tran latency_odd_ps param='(tqo-tdo)*1e12'
.meas tran ck1g5_to_q_even_ps param='(tqe-tck1)*1e12'
.meas tran ck1g5_to_q_odd_ps param='(tqo-tck1-4*period)*1e12'

* ck1g5 sample: the local ck1g5 edge against the neighbouring ck6 sampling edges
.meas tran twe when v(xde.wr)='vdd/2' rise=1 td=1413.33p
.meas tran tbe1 when v(xde.ckb)='vdd/2' rise=1 td=1271.67p
.meas tran tbe2 when v(xde.ckb)='vdd/2' rise=2 td=1271.67p
.meas tran two when v(xodd.xdes.wr)='vdd/2' rise=1 td=1413.33p
.meas tran tbo1 when v(xodd.xdes.ckb)='vdd/2' rise=1 td=1271.67p
.meas tran tbo2 when v(xodd.xdes.ckb)='vdd/2' rise=2 td=1271.67p
.meas tran retime_setup_even_ps param='(tbe2-twe)*1e12'
.meas tran retime_hold_even_ps param='(twe-tbe1)*1e12'
.meas tran retime_setup_odd_ps param='(tbo2-two)*1e12'
.meas tran retime_hold_odd_ps param='(two-tbo1)*1e12'

* d sample in the even path: latch output edge to the next falling ck6 edge and to the one after
.meas tran tbd1 when v(xde.ckb)='vdd/2' rise=1 td=1475.00p
.meas tran d_setup_even_ps param='(tbd1-tde)*1e12'
.meas tran d_hold_even_ps param='(tde+period-tbd1)*1e12'

* output flop hold: gated clock lag against the shift flop clock-to-output
.meas tran ts1 when v(xde.s1)='vdd/2' fall=1 td=1475.00p
.meas tran tg when v(xde.gck)='vdd/2' rise=1 td=1475.00p
.meas tran tb2 when v(xde.ckb)='vdd/2' rise=2 td=1475.00p
.meas tran shift_clk_to_q_ps param='(ts1-tbd1)*1e12'
.meas tran gated_clock_lag_ps param='(tg-tb2)*1e12'
.meas tran load_hold_margin_ps param='(ts1-tbd1-tg+tb2)*1e12'

* power of one deser4 over four ck1g5 cycles
.meas tran ie avg i(vdde) from=766.67p to=3433.33p
.meas tran power_uw param='-ie*vdd*1e6'
.end
