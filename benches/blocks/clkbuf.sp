clkbuf insertion delay, duty, skew, power and idle gating with the lane's clock loads
.include header.spice
.include cells.spice
.include ../../spice/rx_path.spice

.param period={1/6e9} edge=15p croute=0.2f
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

xdut ck6_p ck6_n idle ckp ckn vdd_clk 0 clkbuf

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
xterm pad_p pad_n inp inn vcm 0 term
xbias iref idle vcm vb_ctle vb_sum vb_dac vdd 0 bias
xctle inp inn cp cn c3 c2 c1 c0 vb_ctle vdd 0 ctle

* even and error paths on ckp, odd path on ckn, each a summer, StrongARM, SR latch and deser4
* (the error path is a plain slicer on its own summer)
xeven cp cn qo qbo ckp ck1g5 t5 t4 t3 t2 t1 t0 sep sen qe qbe e3 e2 e1 e0 tg_even vb_sum vb_dac vdd 0 rx_path croute={croute}
xerr cp cn qo qbo ckp ck1g5 t5 t4 t3 t2 t1 t0 sxp sxn qx qbx x3 x2 x1 x0 tg_err vb_sum vb_dac vdd 0 rx_path croute={croute}
xodd cp cn qe qbe ckn ck1g5 t5 t4 t3 t2 t1 t0 sop son qo qbo o3 o2 o1 o0 tg_odd vb_sum vb_dac vdd 0 rx_path croute={croute}

* routes of the lane top
cckp ckp 0 {40*croute*cscale}
cckn ckn 0 {30*croute*cscale}
ccp cp 0 {25*croute*cscale}
ccn cn 0 {25*croute*cscale}
cinp inp 0 {15*croute*cscale}
cinn inn 0 {15*croute*cscale}
cqx qx 0 {10*croute*cscale}
cvcm vcm 0 {30*croute*cscale}
cvbc vb_ctle 0 {20*croute*cscale}
cvbs vb_sum 0 {30*croute*cscale}
cvbd vb_dac 0 {40*croute*cscale}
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

* seven cycles from 0.7 ns, worst of each figure
let cycles = 7
let delay_p = vector(cycles)
let delay_n = vector(cycles)
let duty_p = vector(cycles)
let duty_n = vector(cycles)
let delay_pf = vector(cycles)
let delay_nf = vector(cycles)
let misses = 0
let k = 0
while k < cycles
  let start = 0.7n + k*tperiod
  let pin_pr = -1
  let pin_pf = -1
  let pin_nr = -1
  let pin_nf = -1
  let out_pr = -1
  let out_pf = -1
  let out_pr2 = -1
  let out_nr = -1
  let out_nf = -1
  let out_nr2 = -1
  meas tran pin_pr when v(ck6_p)=$&half rise=1 td=$&start > /dev/null
  meas tran pin_pf when v(ck6_p)=$&half fall=1 td=$&pin_pr > /dev/null
  meas tran pin_nr when v(ck6_n)=$&half rise=1 td=$&start > /dev/null
  meas tran pin_nf when v(ck6_n)=$&half fall=1 td=$&pin_nr > /dev/null
  meas tran out_pr when v(ckp)=$&half rise=1 td=$&pin_pr > /dev/null
  meas tran out_pf when v(ckp)=$&half fall=1 td=$&out_pr > /dev/null
  meas tran out_pr2 when v(ckp)=$&half rise=1 td=$&out_pf > /dev/null
  meas tran out_nr when v(ckn)=$&half rise=1 td=$&pin_nr > /dev/null
  meas tran out_nf when v(ckn)=$&half fall=1 td=$&out_nr > /dev/null
  meas tran out_nr2 when v(ckn)=$&half rise=1 td=$&out_nf > /dev/null
  if pin_pr < 0 | pin_pf < 0 | pin_nr < 0 | pin_nf < 0
    let misses = misses + 1
  end
  if out_pr < 0 | out_pf < 0 | out_pr2 < 0 | out_nr < 0 | out_nf < 0 | out_nr2 < 0
    let misses = misses + 1
  end
  let delay_p[k] = out_pr - pin_pr
  let delay_n[k] = out_nr - pin_nr
  let delay_pf[k] = out_pf - pin_pf
  let delay_nf[k] = out_nf - pin_nf
  let duty_p[k] = (out_pf - out_pr)/(out_pr2 - out_pr)
  let duty_n[k] = (out_nf - out_nr)/(out_nr2 - out_nr)
  let k = k + 1
end
if misses > 0
  echo error: $&misses cycles without every clock edge
end

let skew = delay_n - delay_p
let delay_p_rise_ps = 1e12*mean(delay_p)
let delay_n_rise_ps = 1e12*mean(delay_n)
let delay_p_fall_ps = 1e12*mean(delay_pf)
let delay_n_fall_ps = 1e12*mean(delay_nf)
let skew_ps = 1e12*vecmax(skew)
if abs(vecmin(skew)) > abs(vecmax(skew))
  let skew_ps = 1e12*vecmin(skew)
end
let skew_spread_ps = 1e12*(vecmax(skew) - vecmin(skew))
let duty_p_min_pct = 100*vecmin(duty_p)
let duty_p_max_pct = 100*vecmax(duty_p)
let duty_n_min_pct = 100*vecmin(duty_n)
let duty_n_max_pct = 100*vecmax(duty_n)

* clkbuf supply over six cycles, and highest output in idle
let stop = 0.7n + 6*tperiod
meas tran iact avg i(vclk) from=0.7n to=$&stop > /dev/null
meas tran iidle avg i(vclk) from=2.5n to=2.8n > /dev/null
meas tran ckp_idle max v(ckp) from=2.4n to=2.79n > /dev/null
meas tran ckn_idle max v(ckn) from=2.4n to=2.79n > /dev/null
let power_uw = -iact*vsupply*1e6
let idle_power_uw = -iidle*vsupply*1e6
let ckp_idle_max_mv = 1e3*ckp_idle
let ckn_idle_max_mv = 1e3*ckn_idle

echo delay_p_rise_ps = $&delay_p_rise_ps
echo delay_n_rise_ps = $&delay_n_rise_ps
echo delay_p_fall_ps = $&delay_p_fall_ps
echo delay_n_fall_ps = $&delay_n_fall_ps
echo skew_ps = $&skew_ps
echo skew_spread_ps = $&skew_spread_ps
echo duty_p_min_pct = $&duty_p_min_pct
echo duty_p_max_pct = $&duty_p_max_pct
echo duty_n_min_pct = $&duty_n_min_pct
echo duty_n_max_pct = $&duty_n_max_pct
echo power_uw = $&power_uw
echo idle_power_uw = $&idle_power_uw
echo ckp_idle_max_mv = $&ckp_idle_max_mv
echo ckn_idle_max_mv = $&ckn_idle_max_mv
.endc
.end
