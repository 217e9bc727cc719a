bias operating point, tail densities, idle and wake, biasing the front end
.include header.spice
.include cells.spice
.include front_end.spice

vdd vdd 0 {vdd}
iref vdd iref 20u
vidle idle 0 pwl(0 0 5n 0 5.02n {vdd} 55n {vdd} 55.02n 0)

* transmitter port, 50 ohm a side
vtx_p tx_p 0 0.35
vtx_n tx_n 0 0.35
rtx_p tx_p pad_p 50
rtx_n tx_n pad_n 50

* slicer clocks held low through the clock buffer's output, so every slicer sits in reset
vckp ckp_src 0 0
vckn ckn_src 0 0
rckp ckp_src ckp 100
rckn ckn_src ckn 100

* ctle code, tap and threshold codes
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vh5 h5 0 {vdd}
vh4 h4 0 0
vh3 h3 0 0
vh2 h2 0 0
vh1 h1 0 0
vh0 h0 0 0

xfe pad_p pad_n ckp ckn iref idle c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 h5 h4 h3 h2 h1 h0 qo qbo qe qbe qo qbo vdd 0 front_end

* the held latches have no unique operating point, and the transient starts them decided
* source stepping starts iref at zero current, which needs the 10 Gohm shunt on every node
.option noopiter gminsteps=0 rshunt=1e10
.ic v(qe)={vdd} v(qbe)=0 v(qo)=0 v(qbo)={vdd} v(xfe.qx)=0 v(xfe.qbx)={vdd}

.control
set noaskquit
op
let supply = v(vdd)
let vcm_v = v(xfe.vcm)
let vb_ctle_v = v(xfe.vb_ctle)
let vb_sum_v = v(xfe.vb_sum)
let vb_dac_v = v(xfe.vb_dac)
let ref_ctle_ua_per_fin = @n.xfe.xbias.nref_ctle[ids] * 1e6 / 20
let ref_sum_ua_per_fin = @n.xfe.xbias.nref_sum[ids] * 1e6 / 20
let ref_dac_ua_per_fin = @n.xfe.xbias.nref_dac[ids] * 1e6 / 4
let ctle_tail_ua_per_fin = @n.xfe.xctle.ntail_p[ids] * 1e6 / 200
let even_tail_ua_per_fin = @n.xfe.xsum_e.ntail[ids] * 1e6 / 330
let odd_tail_ua_per_fin = @n.xfe.xsum_o.ntail[ids] * 1e6 / 330
let branches = 20u + abs(@n.xfe.xbias.npdiode[ids]) + abs(@n.xfe.xbias.nsrc_ctle[ids]) + abs(@n.xfe.xbias.nsrc_sum[ids]) + abs(@n.xfe.xbias.nsrc_dac[ids]) + abs(@n.xfe.xbias.ncm_diode[ids])
let power_uw = supply * branches * 1e6
echo "vcm_v = $&vcm_v"
echo "vb_ctle_v = $&vb_ctle_v"
echo "vb_sum_v = $&vb_sum_v"
echo "vb_dac_v = $&vb_dac_v"
echo "ref_ctle_ua_per_fin = $&ref_ctle_ua_per_fin"
echo "ref_sum_ua_per_fin = $&ref_sum_ua_per_fin"
echo "ref_dac_ua_per_fin = $&ref_dac_ua_per_fin"
echo "ctle_tail_ua_per_fin = $&ctle_tail_ua_per_fin"
echo "even_tail_ua_per_fin = $&even_tail_ua_per_fin"
echo "odd_tail_ua_per_fin = $&odd_tail_ua_per_fin"
echo "power_uw = $&power_uw"

* idle from 5 ns to 55 ns, each block's current read from its load drop, wake to 98 % of it
* the summer drop carries the tap current as well
tran 50p 160n 0 200p
let ctle_drop = 2 * v(vdd) - v(xfe.cp) - v(xfe.cn)
let sum_drop = 2 * v(vdd) - v(xfe.sep) - v(xfe.sen)
meas tran idle_ctle_drop avg ctle_drop from=40n to=54n
meas tran idle_vb_max max v(xfe.vb_ctle) from=40n to=54n
meas tran final_ctle avg ctle_drop from=145n to=160n
meas tran final_sum avg sum_drop from=145n to=160n
let low_ctle = 0.98 * final_ctle
let low_sum = 0.98 * final_sum
meas tran settle_ctle when ctle_drop=low_ctle rise=last
meas tran settle_sum when sum_drop=low_sum rise=last
let wake_ctle_ns = (settle_ctle - 55.01n) * 1e9
let wake_sum_ns = (settle_sum - 55.01n) * 1e9
echo "idle_ctle_drop_v = $&idle_ctle_drop"
echo "idle_vb_max_v = $&idle_vb_max"
echo "wake_ctle_ns = $&wake_ctle_ns"
echo "wake_sum_ns = $&wake_sum_ns"
.endc
.end
