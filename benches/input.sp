input differential return loss in the lane, 100 ohm reference, every ctle code
.include ../build/spice/static.spice

vdd vdd 0 {vdd}
iref vdd iref 20u
vidle idle 0 0

* 100 ohm differential port, 1 V differential source voltage
vtx_p tx_p 0 dc 0.35 ac 0.5
vtx_n tx_n 0 dc 0.35 ac 0.5 180
rtx_p tx_p pad_p 50
rtx_n tx_n pad_n 50

* clocks held low, so every slicer sits in reset
vck6p ck6_p_src 0 0
vck6n ck6_n_src 0 0
vck1g5 ck1g5_src 0 0
rck6p ck6_p_src ck6_p 100
rck6n ck6_n_src ck6_n 100
rck1g5 ck1g5_src ck1g5 100

* ctle code from the loop, tap and threshold at mid scale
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

xlane pad_p pad_n ck6_p ck6_n ck1g5 iref idle c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 h5 h4 h3 h2 h1 h0
+ e3 e2 e1 e0 o3 o2 o1 o0 x3 x2 x1 x0 vdd 0 lane_static

.option noopiter

.control
set noaskquit
op
let supply = v(vdd)
setplot new
set store = $curplot
let supply = op1.supply
let worst = -1000
let worst_code = 0

foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let code = $c
  let level = supply * (floor(code / 8) % 2)
  alter vc3 dc = $&level
  let level = supply * (floor(code / 4) % 2)
  alter vc2 dc = $&level
  let level = supply * (floor(code / 2) % 2)
  alter vc1 dc = $&level
  let level = supply * (code % 2)
  alter vc0 dc = $&level
  ac dec 100 10meg 6g
  set point = $curplot
  setplot $store
  let s11_db = db(2 * ({$point}.v(pad_p) - {$point}.v(pad_n)) - 1)
  let highest = vecmax(s11_db)
  if highest > worst
    let worst = highest
    let worst_code = code
  end
end
echo "s11_worst_db = $&worst"
echo "s11_worst_code = $&worst_code"
.endc
.end
