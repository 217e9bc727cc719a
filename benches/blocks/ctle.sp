ctle operating point, tails, boost, compression and pole, driving both summer paths
.include header.spice
.include cells.spice
.include front_end.spice

vdd vdd 0 {vdd}
iref vdd iref 20u
vidle idle 0 0

* transmitter port, 50 ohm a side, its sine giving 0.45 Vppd at the pads
vtx_p tx_p 0 dc 0.35 ac 0.5 sin(0.35 0.225 100meg)
vtx_n tx_n 0 dc 0.35 ac 0.5 180 sin(0.35 -0.225 100meg)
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

* drawn load resistor, for the high-frequency gain
.csparam rd_load={225*rscale}

.control
set noaskquit

* operating point at code 0
op
let supply = v(vdd)
let tail_a = @n.xfe.xctle.ntail_p[ids]
let tail_b = @n.xfe.xctle.ntail_n[ids]
let power_mw = supply * (tail_a + tail_b) * 1e3
let out_cm_v = v(xfe.cp)
let in_cm_v = v(xfe.inp)
let tail_vds_v = v(xfe.xctle.sp)
let tail_vdsat_v = @n.xfe.xctle.ntail_p[vdssat]
let tail_margin_v = tail_vds_v - tail_vdsat_v
let tail_density_ratio = (tail_a / 200) / (@n.xfe.xbias.nref_ctle[ids] / 20)
let pair_vds_v = v(xfe.cp) - v(xfe.xctle.sp)
let pair_vdsat_v = @n.xfe.xctle.npair_p[vdssat]
let pair_margin_v = pair_vds_v - pair_vdsat_v
let pair_gm_ms = @n.xfe.xctle.npair_p[gm] * 1e3
let gain_hf = @n.xfe.xctle.npair_p[gm] * rd_load
let switch_ron = 1 / @n.xfe.xctle.nsw0[gds]
echo "power_mw = $&power_mw"
echo "out_cm_v = $&out_cm_v"
echo "in_cm_v = $&in_cm_v"
echo "tail_vds_v = $&tail_vds_v"
echo "tail_vdsat_v = $&tail_vdsat_v"
echo "tail_margin_v = $&tail_margin_v"
echo "tail_density_ratio = $&tail_density_ratio"
echo "pair_vds_v = $&pair_vds_v"
echo "pair_vdsat_v = $&pair_vdsat_v"
echo "pair_margin_v = $&pair_margin_v"
echo "pair_gm_ms = $&pair_gm_ms"
echo "gain_hf = $&gain_hf"
echo "switch_ron = $&switch_ron"
setplot new
set store = $curplot
let supply = op1.supply
let gain_hf = op1.gain_hf
let boost = vector(16)
let gain_small = vector(16)

* boost at 6 GHz against 100 MHz at every code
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
  let ratio = ({$point}.v(xfe.cp) - {$point}.v(xfe.cn)) / ({$point}.v(xfe.inp) - {$point}.v(xfe.inn))
  let boost[code] = db(ratio[2]) - db(ratio[0])
  let gain_small[code] = abs(ratio[0])
  let value = boost[code]
  echo "boost_code{$c}_db = $&value"
end
let step_max = boost[1] - boost[0]
let monotonic = 1
foreach c 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let step = boost[$c] - boost[$c - 1]
  if step <= 0
    let monotonic = 0
  end
  if step > step_max
    let step_max = step
  end
end
let boost_min = vecmin(boost)
let boost_max = vecmax(boost)
let gain_lf_code0 = gain_small[0]
let gain_lf_code15 = gain_small[15]
echo "boost_min_db = $&boost_min"
echo "boost_max_db = $&boost_max"
echo "boost_monotonic = $&monotonic"
echo "boost_step_max_db = $&step_max"
echo "gain_lf_code0 = $&gain_lf_code0"
echo "gain_lf_code15 = $&gain_lf_code15"

* large-signal gain at 100 MHz over one period from 2.5 ns, codes of at least 4 dB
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
    let output = {$point}.v(xfe.cp)[50,249] - {$point}.v(xfe.cn)[50,249]
    let input = {$point}.v(xfe.inp)[50,249] - {$point}.v(xfe.inn)[50,249]
    let output_amp = sqrt(mean(output * sin(phase))^2 + mean(output * cos(phase))^2)
    let input_amp = sqrt(mean(input * sin(phase))^2 + mean(input * cos(phase))^2)
    let change = abs(db(gain_small[code] * input_amp / output_amp))
    if counted = 0
      let worst = change
    end
    if change > worst
      let worst = change
    end
    let counted = counted + 1
  end
end
if counted > 0
  echo "compression_db = $&worst"
end

* degeneration pole from the top code over code 0, which cancels the output pole
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
ac dec 100 100meg 100g
set low = $curplot
setplot $store
alter vc3 dc = $&supply
alter vc2 dc = $&supply
alter vc1 dc = $&supply
alter vc0 dc = $&supply
ac dec 100 100meg 100g
set high = $curplot
let ratio = ({$high}.v(xfe.cp) - {$high}.v(xfe.cn)) / ({$low}.v(xfe.cp) - {$low}.v(xfe.cn))
let lead = ph(ratio)
meas ac lead_max max lead
let lead_near = lead_max * 0.99
meas ac lead_rise when lead=lead_near rise=1
meas ac lead_fall when lead=lead_near fall=1
let lead_freq = sqrt(lead_rise * lead_fall)
let ratio_rel = mag(ratio) / mag(ratio[0])
meas ac ratio_hf find ratio_rel at=90g
let zero_ghz = lead_freq / sqrt(ratio_hf) / 1e9
let pole_ghz = zero_ghz * {$store}.gain_hf / {$store}.gain_lf_code15
echo "zero_ghz = $&zero_ghz"
echo "pole_ghz = $&pole_ghz"
.endc
.end
