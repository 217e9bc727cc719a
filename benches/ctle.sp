ctle boost and compression at every code, in place in the lane
.include ../build/spice/static.spice

vdd vdd 0 {vdd}
iref vdd iref 20u
vidle idle 0 0

* transmitter port, 50 ohm a side, its sine giving 0.45 Vppd at the pads
vtx_p tx_p 0 dc 0.35 ac 0.5 sin(0.35 0.225 100meg)
vtx_n tx_n 0 dc 0.35 ac 0.5 180 sin(0.35 -0.225 100meg)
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

* gmin stepping leaves the held latches balanced, which moves the boost by under 0.01 dB
* the transient starts them decided because a latch resolving inside one 50 ps step stops it
.option noopiter
.ic v(xlane.qe)={vdd} v(xlane.qbe)=0 v(xlane.qo)=0 v(xlane.qbo)={vdd} v(xlane.qx)=0 v(xlane.qbx)={vdd}

.control
set noaskquit
op
let supply = v(vdd)
setplot new
set store = $curplot
let supply = op1.supply
let boost = vector(16)
let gain_small = vector(16)

* boost at 6 GHz against 100 MHz, output over input of the ctle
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
  ac lin 3 100meg 6g
  set point = $curplot
  setplot $store
  let ratio = ({$point}.v(xlane.cp_e) - {$point}.v(xlane.cn_e)) / ({$point}.v(xlane.inp) - {$point}.v(xlane.inn))
  let boost[code] = db(ratio[2]) - db(ratio[0])
  let gain_small[code] = abs(ratio[0])
  let value = boost[code]
  echo "boost_code{$c}_db = $&value"
end

let boost_min = vecmin(boost)
let boost_max = vecmax(boost)
let monotonic = 1
let step_max = boost[1] - boost[0]
let code = 1
while code < 16
  let step = boost[code] - boost[code - 1]
  if step <= 0
    let monotonic = 0
  end
  if step > step_max
    let step_max = step
  end
  let code = code + 1
end
echo "boost_min_db = $&boost_min"
echo "boost_max_db = $&boost_max"
echo "boost_monotonic = $&monotonic"
echo "boost_step_max_db = $&step_max"

* large-signal gain at 100 MHz over one period from 2.5 ns against the small-signal gain,
* for every code of at least 4 dB, the worst seeded by the first such code
let counted = 0
let worst = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let code = $c
  if boost[code] >= 4
    let level = supply * (floor(code / 8) % 2)
    alter vc3 dc = $&level
    let level = supply * (floor(code / 4) % 2)
    alter vc2 dc = $&level
    let level = supply * (floor(code / 2) % 2)
    alter vc1 dc = $&level
    let level = supply * (code % 2)
    alter vc0 dc = $&level
    tran 50p 12.5n 0 50p
    linearize
    set point = $curplot
    setplot $store
    let phase = 2 * pi * 1e8 * {$point}.time[50,249]
    let output = {$point}.v(xlane.cp_e)[50,249] - {$point}.v(xlane.cn_e)[50,249]
    let input = {$point}.v(xlane.inp)[50,249] - {$point}.v(xlane.inn)[50,249]
    let output_amp = sqrt(mean(output * sin(phase))^2 + mean(output * cos(phase))^2)
    let input_amp = sqrt(mean(input * sin(phase))^2 + mean(input * cos(phase))^2)
    let change = abs(db(gain_small[code] * input_amp / output_amp))
    echo "compression_code{$c}_db = $&change"
    if counted = 0
      let worst = change
    end
    if change > worst
      let worst = change
    end
    let counted = counted + 1
  end
end

* no code of 4 dB leaves the figure unprinted, so the row fails
if counted > 0
  echo "compression_db = $&worst"
end
.endc
.end
