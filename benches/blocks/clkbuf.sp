clkbuf edges, duty, skew, insertion delay, power and idle gating at the slicer clock pins, with the lane's clock loads and routes
.include header.spice
.include cells.spice
.include ../../spice/routes.spice
.include ../../spice/rx_path.spice
.include ../../../benches/blocks/clock_tree.spice

.param period={1/6e9} edge=15p
.param ui={period/2} ramp={20p/0.6}

* supplies, clkbuf on its own for the power figure
vdd vdd 0 {vdd}
vclk vdd_clk 0 {vdd}
iref vdd iref 20u

* bench clocks through 100 ohm, idle asserted from 2.2 ns
vckp ck6_ps 0 pulse(0 {vdd} 100p {edge} {edge} {period/2-edge} {period})
vckn ck6_ns 0 pulse({vdd} 0 100p {edge} {edge} {period/2-edge} {period})
vck1 ck1g5_s 0 pulse(0 {vdd} 100p {edge} {edge} {2*period-edge} {4*period})
rckp ck6_ps ck6_p 100
rckn ck6_ns ck6_n 100
rck1 ck1g5_s ck1g5 100
vidle idle 0 pwl(0 0 2.2n 0 2.22n {vdd})

* clock buffer, the lane's clock routes and the ckn dummy
xdut ck6_p ck6_n idle ckp ckn vdd_clk 0 clkbuf
xtree ckp ckn ckp_e ckp_x ckn_o vdd 0 clock_tree croute={croute}

* 1100 from a 50 ohm transmitter with no channel, so each path decides 1010, held at
* 0 V differential until 84 ps so that the coupling capacitors start uncharged
vtxp txp_s 0 pwl(0 0.35 84p 0.35 117.3p 0.575 250.7p 0.575 284p 0.125 417.3p 0.125 450.7p 0.575) r=117.3p
vtxn txn_s 0 pwl(0 0.35 84p 0.35 117.3p 0.125 250.7p 0.125 284p 0.575 417.3p 0.575 450.7p 0.125) r=117.3p
rtxp txp_s pad_p 50
rtxn txn_s pad_n 50
ctxp pad_p 0 150f
ctxn pad_n 0 150f

* front end at mid codes
vc3 c3 0 {vdd}
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vt5 t5 0 0
vt4 t4 0 0
vt3 t3 0 {vdd}
vt2 t2 0 0
vt1 t1 0 {vdd}
vt0 t0 0 0
xterm pad_p pad_n inp_t inn_t vcm_b 0 term
xbias iref idle vcm_b vb_ctle_b vb_sum_b vb_dac_b vdd 0 bias
xctle inp inn cp cn c3 c2 c1 c0 vb_ctle vdd 0 ctle

* even and error paths on ckp, odd path on ckn, each a summer, StrongARM, SR latch and deser4
* (the error path is a plain slicer on its own summer)
xeven cp_e cn_e qo_e qbo_e ckp_e ck1g5 t5 t4 t3 t2 t1 t0 sep sen qe qbe e3 e2 e1 e0 tg_even vb_sum vb_dac vdd 0 rx_path croute={croute}
xerr cp_x cn_x qo_x qbo_x ckp_x ck1g5 t5 t4 t3 t2 t1 t0 sxp sxn qx qbx x3 x2 x1 x0 tg_err vb_sum vb_dac vdd 0 rx_path croute={croute}
xodd cp_o cn_o qe_o qbe_o ckn_o ck1g5 t5 t4 t3 t2 t1 t0 sop son qo qbo o3 o2 o1 o0 tg_odd vb_sum vb_dac vdd 0 rx_path croute={croute}

* routes of the lane top
xr_inp inp_t inp 0 route len=15 r={m6} w=4 c={croute}
xr_inn inn_t inn 0 route len=15 r={m6} w=4 c={croute}
xr_cp cp cp_r 0 route len=29 r={m6} w=2 c={croute}
xr_cn cn cn_r 0 route len=29 r={m6} w=2 c={croute}
xr_cpe cp_r cp_e 0 route len=2 r={m4} w=2 c={croute}
xr_cne cn_r cn_e 0 route len=2 r={m4} w=2 c={croute}
xr_cpo cp_r cp_o 0 route len=2 r={m4} w=2 c={croute}
xr_cno cn_r cn_o 0 route len=2 r={m4} w=2 c={croute}
xr_cpx cp_r cp_x 0 route len=2 r={m4} w=2 c={croute}
xr_cnx cn_r cn_x 0 route len=2 r={m4} w=2 c={croute}
xr_qo qo qo_e 0 route len=10 r={m4} w=2 c={croute}
xr_qbo qbo qbo_e 0 route len=10 r={m4} w=2 c={croute}
xr_qe qe qe_o 0 route len=10 r={m4} w=2 c={croute}
xr_qbe qbe qbe_o 0 route len=10 r={m4} w=2 c={croute}
xr_qox qo_e qo_x 0 route len=10 r={m4} w=2 c={croute}
xr_qbox qbo_e qbo_x 0 route len=10 r={m4} w=2 c={croute}
xr_vcm vcm_b vcm 0 route len=30 r={m4} w=1 c={croute}
xr_vbc vb_ctle_b vb_ctle 0 route len=20 r={m4} w=1 c={croute}
xr_vbsum vb_sum_b vb_sum 0 route len=30 r={m4} w=1 c={croute}
xr_vbd vb_dac_b vb_dac 0 route len=40 r={m4} w=1 c={croute}
cq3 e3 0 1f
cq2 e2 0 1f
cq1 e1 0 1f
cq0 e0 0 1f
cx3 x3 0 1f
cx2 x2 0 1f
cx1 x1 0 1f
cx0 x0 0 1f
co3 o3 0 1f
co2 o2 0 1f
co1 o1 0 1f
co0 o0 0 1f

.csparam vsupply={vdd}
.csparam tperiod={period}

.control
* 1 ps steps moved the skew by 0.01 ps against 0.25 ps
tran 1p 2.8n 0 1p
let half = vsupply/2
let low = 0.1*vsupply
let high = 0.9*vsupply

* seven cycles from 0.7 ns at the buffer outputs and at each slicer pin, worst of each figure;
* the ckn clocks follow ck6_n
let cycles = 7
let misses = 0
let follows_n = 0*vector(5)
let follows_n[3] = 1
let follows_n[4] = 1
let j = 0
foreach pin ckp ckp_e ckp_x ckn ckn_o
  let delay_r = vector(cycles)
  let delay_f = vector(cycles)
  let duty = vector(cycles)
  let rise = vector(cycles)
  let fall = vector(cycles)
  let k = 0
  while k < cycles
    let start = 0.7n + k*tperiod
    let pin_r = -1
    let pin_f = -1
    let out_r = -1
    let out_f = -1
    let out_r2 = -1
    let r10 = -1
    let r90 = -1
    let f90 = -1
    let f10 = -1
    if follows_n[j] > 0.5
      meas tran pin_r when v(ck6_n)=$&half rise=1 td=$&start > /dev/null
      meas tran pin_f when v(ck6_n)=$&half fall=1 td=$&pin_r > /dev/null
    else
      meas tran pin_r when v(ck6_p)=$&half rise=1 td=$&start > /dev/null
      meas tran pin_f when v(ck6_p)=$&half fall=1 td=$&pin_r > /dev/null
    end
    meas tran out_r when v($pin)=$&half rise=1 td=$&pin_r > /dev/null
    meas tran out_f when v($pin)=$&half fall=1 td=$&out_r > /dev/null
    meas tran out_r2 when v($pin)=$&half rise=1 td=$&out_f > /dev/null
    let before = out_r - 0.4*tperiod
    meas tran r10 when v($pin)=$&low rise=1 td=$&before > /dev/null
    meas tran r90 when v($pin)=$&high rise=1 td=$&r10 > /dev/null
    meas tran f90 when v($pin)=$&high fall=1 td=$&r90 > /dev/null
    meas tran f10 when v($pin)=$&low fall=1 td=$&f90 > /dev/null
    if pin_r < 0 | pin_f < 0 | out_r < 0 | out_f < 0 | out_r2 < 0 | r10 < 0 | r90 < 0 | f90 < 0 | f10 < 0
      let misses = misses + 1
    end
    if r10 > out_r | r90 < out_r | f90 > out_f | f10 < out_f
      let misses = misses + 1
    end
    let delay_r[k] = out_r - pin_r
    let delay_f[k] = out_f - pin_f
    let duty[k] = (out_f - out_r)/(out_r2 - out_r)
    let rise[k] = r90 - r10
    let fall[k] = f10 - f90
    let k = k + 1
  end
  let delay_{$pin} = delay_r
  let value = 1e12*mean(delay_r)
  echo {$pin}_delay_rise_ps = $&value
  let value = 1e12*mean(delay_f)
  echo {$pin}_delay_fall_ps = $&value
  let duty_min_{$pin} = 100*vecmin(duty)
  let duty_max_{$pin} = 100*vecmax(duty)
  let value = duty_min_{$pin}
  echo {$pin}_duty_min_pct = $&value
  let value = duty_max_{$pin}
  echo {$pin}_duty_max_pct = $&value
  let rise_{$pin} = 1e12*vecmax(rise)
  let fall_{$pin} = 1e12*vecmax(fall)
  let value = rise_{$pin}
  echo {$pin}_rise_ps = $&value
  let value = fall_{$pin}
  echo {$pin}_fall_ps = $&value
  let j = j + 1
end
if misses > 0
  echo error: $&misses cycles without every clock edge
end

* skew is the delay of a ckn clock less that of a ckp clock, edge by edge, at the worst edge
let skew = delay_ckn - delay_ckp
let skew_buffer_ps = 1e12*vecmax(skew)
if abs(vecmin(skew)) > abs(vecmax(skew))
  let skew_buffer_ps = 1e12*vecmin(skew)
end
let skew = delay_ckn_o - delay_ckp_e
let skew_even_ps = 1e12*vecmax(skew)
if abs(vecmin(skew)) > abs(vecmax(skew))
  let skew_even_ps = 1e12*vecmin(skew)
end
let skew = delay_ckn_o - delay_ckp_x
let skew_error_ps = 1e12*vecmax(skew)
if abs(vecmin(skew)) > abs(vecmax(skew))
  let skew_error_ps = 1e12*vecmin(skew)
end
echo skew_buffer_ps = $&skew_buffer_ps
echo skew_even_ps = $&skew_even_ps
echo skew_error_ps = $&skew_error_ps

* worst edge, duty and skew over the three slicer pins
let edges = vector(6)
let edges[0] = rise_ckp_e
let edges[1] = fall_ckp_e
let edges[2] = rise_ckp_x
let edges[3] = fall_ckp_x
let edges[4] = rise_ckn_o
let edges[5] = fall_ckn_o
let slicer_edge_ps = vecmax(edges)
let duties = vector(6)
let duties[0] = abs(duty_min_ckp_e - 50)
let duties[1] = abs(duty_max_ckp_e - 50)
let duties[2] = abs(duty_min_ckp_x - 50)
let duties[3] = abs(duty_max_ckp_x - 50)
let duties[4] = abs(duty_min_ckn_o - 50)
let duties[5] = abs(duty_max_ckn_o - 50)
let slicer_duty_off_pct = vecmax(duties)
let slicer_skew_ps = abs(skew_even_ps)
if abs(skew_error_ps) > slicer_skew_ps
  let slicer_skew_ps = abs(skew_error_ps)
end
echo slicer_edge_ps = $&slicer_edge_ps
echo slicer_duty_off_pct = $&slicer_duty_off_pct
echo slicer_skew_ps = $&slicer_skew_ps

* clkbuf supply over six cycles, and highest slicer pin in idle
let stop = 0.7n + 6*tperiod
meas tran iact avg i(vclk) from=0.7n to=$&stop > /dev/null
meas tran iidle avg i(vclk) from=2.5n to=2.8n > /dev/null
meas tran ckp_idle max v(ckp_e) from=2.4n to=2.79n > /dev/null
meas tran ckn_idle max v(ckn_o) from=2.4n to=2.79n > /dev/null
let power_uw = -iact*vsupply*1e6
let idle_power_uw = -iidle*vsupply*1e6
let ckp_idle_max_mv = 1e3*ckp_idle
let ckn_idle_max_mv = 1e3*ckn_idle
echo power_uw = $&power_uw
echo idle_power_uw = $&idle_power_uw
echo ckp_idle_max_mv = $&ckp_idle_max_mv
echo ckn_idle_max_mv = $&ckn_idle_max_mv
.endc
.end
