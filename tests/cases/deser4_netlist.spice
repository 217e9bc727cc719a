* a deser4 netlist in the form that make netlist writes, cut short for the tests of tekpeak.bench
.subckt deser4 d ck6 ck1g5 q3 q2 q1 q0 vdd vss
xck1 ck6 vdd vss cka INVx1_ASAP7_75t_L
xck2 cka vdd vss ckc INVx1_ASAP7_75t_L
xck3 ckc vdd vss ckb INVx2_ASAP7_75t_L
xwa ck1g5 vdd vss wb INVxp67_ASAP7_75t_L
xs1 ckb d s1 vdd vss DFFHQNx1_ASAP7_75t_L
xs2 ckb s1 s2 vdd vss DFFHQNx1_ASAP7_75t_L
Cw_ck6 ck6 vss c={0.15f*cscale}
Cw_cka cka vss c={0.15f*cscale}
Cw_wb wb vss c={0.15f*cscale}
Cw_s2 s2 vss c={0.15f*cscale}
Cw_d d vss c={0.15f*cscale}
.ends
