srlatch delay in place and the first tap loop
.include header.spice
.include cells.spice
.include ../../spice/routes.spice
.include ../../spice/rx_path.spice
.include ../../../benches/blocks/clock_tree.spice

.param period={1/6e9} edge=15p
* differential input of each summer, through the ctle load resistance at the ctle output common mode
.param vin=20m cm=0.5 rsource={600*rscale}

vdd vdd 0 {vdd}
iref vdd iref 20u
vidle idle 0 0
xbias iref idle vcm vb_ctle vb_sum_b vb_dac_b vdd 0 bias

* bench clocks through 100 ohm into the clock buffers
vckp ck6_ps 0 pulse(0 {vdd} 100p {edge} {edge} {period/2-edge} {period})
vckn ck6_ns 0 pulse({vdd} 0 100p {edge} {edge} {period/2-edge} {period})
vck1 ck1g5_s 0 pulse(0 {vdd} 100p {edge} {edge} {2*period-edge} {4*period})
rckp ck6_ps ck6_p 100
rckn ck6_ns ck6_n 100
rck1 ck1g5_s ck1g5 100
xclk ck6_p ck6_n idle ckp ckn vdd 0 clkbuf
xtree ckp ckn ckp_e ckp_x ckn_o vdd 0 clock_tree croute={croute}

* even and error summers see 1010 on the ckp edges, and the odd summer a steady input
* so that its output moves only with the tap
vep ep 0 pulse({cm-vin/2} {cm+vin/2} 50p 20p 20p {period-20p} {2*period})
ven en 0 pulse({cm+vin/2} {cm-vin/2} 50p 20p 20p {period-20p} {2*period})
vop op 0 {cm+vin/2}
von on 0 {cm-vin/2}
rep ep cp_t {rsource}
ren en cn_t {rsource}
rop op cpo_t {rsource}
ron on cno_t {rsource}

* tap code 63 on the odd summer, whose tap the latch under test drives, and 0 elsewhere
vhi hi 0 {vdd}
xeven cp_e cn_e qo_e qbo_e ckp_e ck1g5 0 0 0 0 0 0 sep sen qe qbe e3 e2 e1 e0 tg_even vb_sum vb_dac vdd 0 rx_path croute={croute}
xerr cp_x cn_x qo_x qbo_x ckp_x ck1g5 0 0 0 0 0 0 sxp sxn qx qbx x3 x2 x1 x0 tg_err vb_sum vb_dac vdd 0 rx_path croute={croute}
xodd cp_o cn_o qe_o qbe_o ckn_o ck1g5 hi hi hi hi hi hi sop son qo qbo o3 o2 o1 o0 tg_odd vb_sum vb_dac vdd 0 rx_path croute={croute}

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
xr_qo qo qo_e 0 route len=10 r={m4} w=2 c={croute}
xr_qbo qbo qbo_e 0 route len=10 r={m4} w=2 c={croute}
xr_qe qe qe_o 0 route len=10 r={m4} w=2 c={croute}
xr_qbe qbe qbe_o 0 route len=10 r={m4} w=2 c={croute}
xr_qox qo_e qo_x 0 route len=10 r={m4} w=2 c={croute}
xr_qbox qbo_e qbo_x 0 route len=10 r={m4} w=2 c={croute}
xr_vbsum vb_sum_b vb_sum 0 route len=30 r={m4} w=1 c={croute}
xr_vbd vb_dac_b vb_dac 0 route len=40 r={m4} w=1 c={croute}

.csparam vsupply={vdd}
.csparam tperiod={period}

.control
tran 1p 1.75n 0 1p
let half = vsupply/2
let vd = v(sop) - v(son)

* four ckp cycles from 0.7 ns: latch, slicer and tap loop of each
let cycles = 4
let latch_q = vector(cycles)
let latch_qb = vector(cycles)
let slicer = vector(cycles)
let to_latch = vector(cycles)
let loop = vector(cycles)
let misses = 0
let k = 0
while k < cycles
  let start = 0.7n + k*tperiod
  let pin = -1
  let slicer_pin = -1
  let t_set = -1
  let t_reset = -1
  let q_edge = -1
  let qb_edge = -1
  let settled = -1
  meas tran pin when v(ck6_p)=$&half rise=1 td=$&start > /dev/null
  meas tran slicer_pin when v(ckp_e)=$&half rise=1 td=$&pin > /dev/null
  meas tran t_set when v(xeven.an)=$&half fall=1 td=$&slicer_pin > /dev/null
  meas tran t_reset when v(xeven.ap)=$&half fall=1 td=$&slicer_pin > /dev/null

  * the input that fell in this cycle, then both latch outputs after it
  let decided = t_set
  let rising = 1
  if t_reset > 0 & (t_reset < t_set | t_set < 0)
    let decided = t_reset
    let rising = 0
  end
  if rising
    meas tran q_edge when v(qe)=$&half rise=1 td=$&decided > /dev/null
    meas tran qb_edge when v(qbe)=$&half fall=1 td=$&decided > /dev/null
  else
    meas tran q_edge when v(qe)=$&half fall=1 td=$&decided > /dev/null
    meas tran qb_edge when v(qbe)=$&half rise=1 td=$&decided > /dev/null
  end
  let latched = q_edge
  if qb_edge > q_edge
    let latched = qb_edge
  end

  * odd summer output from the pin edge to just before the next one, 90 % point of its tap step
  let before = pin + 2p
  let after = pin + tperiod - 8p
  meas tran v_before find vd at=$&before > /dev/null
  meas tran v_after find vd at=$&after > /dev/null
  let target = v_before + 0.9*(v_after - v_before)
  meas tran settled when vd=$&target cross=1 td=$&slicer_pin > /dev/null

  if pin < 0 | slicer_pin < 0 | decided < 0 | q_edge < 0 | qb_edge < 0 | settled < 0
    let misses = misses + 1
  end
  if decided - slicer_pin > tperiod/2 | abs(v_after - v_before) < 0.05
    let misses = misses + 1
  end
  let latch_q[k] = q_edge - decided
  let latch_qb[k] = qb_edge - decided
  let slicer[k] = decided - slicer_pin
  let to_latch[k] = latched - pin
  let loop[k] = settled - slicer_pin
  let k = k + 1
end
if misses > 0
  echo error: $&misses cycles without every edge or without a tap step
end

let latch_q_ps = 1e12*vecmax(latch_q)
let latch_qb_ps = 1e12*vecmax(latch_qb)
let latch_delay_ps = latch_q_ps
if latch_qb_ps > latch_q_ps
  let latch_delay_ps = latch_qb_ps
end
let slicer_delay_ps = 1e12*vecmax(slicer)
let pin_to_latch_ps = 1e12*vecmax(to_latch)
let tap_loop_ps = 1e12*vecmax(loop)
let tap_step_mv = 1e3*abs(v_after - v_before)
echo latch_delay_ps = $&latch_delay_ps
echo latch_q_ps = $&latch_q_ps
echo latch_qb_ps = $&latch_qb_ps
echo slicer_delay_ps = $&slicer_delay_ps
echo pin_to_latch_ps = $&pin_to_latch_ps
echo tap_loop_ps = $&tap_loop_ps
echo tap_step_mv = $&tap_step_mv
.endc
.end
