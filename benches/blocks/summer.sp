summer gain, tap steps and tap settling, fed by the ctle and loaded by its slicers
.include header.spice
.include cells.spice
.include front_end.spice

vdd vdd 0 {vdd}
iref vdd iref 20u
vidle idle 0 0

* transmitter port, 50 ohm a side
vtx_p tx_p 0 dc 0.35 ac 0.5
vtx_n tx_n 0 dc 0.35 ac 0.5 180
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

* opposite latch driven with 10 ps edges, with its routes
vset set_n 0 dc 0 pwl(0 0 20p 0 32.5p {vdd} 300p {vdd} 312.5p 0 360p 0 372.5p {vdd})
vreset reset_n 0 dc {vdd} pwl(0 {vdd} 150p {vdd} 162.5p 0 210p 0 222.5p {vdd})
xlatch set_n reset_n tapp tapn vdd 0 srlatch
ctapp tapp 0 {12*0.2f*cscale}
ctapn tapn 0 {8*0.2f*cscale}

* even summer under test
xfe pad_p pad_n ckp ckn iref idle c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 h5 h4 h3 h2 h1 h0 tapp tapn qe qbe qo qbo vdd 0 front_end

* the held latches have no unique operating point, and the transient starts them decided
* source stepping starts iref at zero current, which needs the 10 Gohm shunt on every node
.option noopiter gminsteps=0 rshunt=1e10
.ic v(qe)={vdd} v(qbe)=0 v(qo)=0 v(qbo)={vdd} v(xfe.qx)=0 v(xfe.qbx)={vdd}

.control
set noaskquit
op
let supply = v(vdd)
let main_tail = @n.xfe.xsum_e.ntail[ids]
let tap_tail = @n.xfe.xsum_e.ntap_tail_b[ids]
let power_mw = supply * (main_tail + tap_tail + @n.xfe.xsum_e.ntap_diode_b[ids]) * 1e3
let out_cm_v = (v(xfe.sep) + v(xfe.sen)) / 2
let in_cm_v = v(xfe.cp)
let tail_vds_v = v(xfe.xsum_e.tail)
let tail_vdsat_v = @n.xfe.xsum_e.ntail[vdssat]
let tail_margin_v = tail_vds_v - tail_vdsat_v
let tail_density_ratio = (main_tail / 330) / (@n.xfe.xbias.nref_sum[ids] / 20)
* the lower device of the stacked tap tail runs in triode, so the upper one holds the margin
let tap_tail_vds_v = v(xfe.xsum_e.tap_tail)
let tap_tail_vdsat_v = v(xfe.xsum_e.tap_tail_mid) + @n.xfe.xsum_e.ntap_tail_a[vdssat]
let tap_tail_margin_v = tap_tail_vds_v - tap_tail_vdsat_v
let pair_vds_v = v(xfe.sen) - v(xfe.xsum_e.tail)
let pair_margin_v = pair_vds_v - @n.xfe.xsum_e.nin_p[vdssat]
let itap_v = v(xfe.itap_e)
echo "power_mw = $&power_mw"
echo "out_cm_v = $&out_cm_v"
echo "in_cm_v = $&in_cm_v"
echo "tail_vds_v = $&tail_vds_v"
echo "tail_vdsat_v = $&tail_vdsat_v"
echo "tail_margin_v = $&tail_margin_v"
echo "tail_density_ratio = $&tail_density_ratio"
echo "tap_tail_vds_v = $&tap_tail_vds_v"
echo "tap_tail_vdsat_v = $&tap_tail_vdsat_v"
echo "tap_tail_margin_v = $&tap_tail_margin_v"
echo "pair_vds_v = $&pair_vds_v"
echo "pair_margin_v = $&pair_margin_v"
echo "itap_v = $&itap_v"
setplot new
set store = $curplot
let supply = op1.supply

* tap step at a few codes, opposite latch set and reset
let h1 = vector(7)
let offset = vector(7)
let k = 0
foreach c 0 1 8 16 32 48 63
  let code = $c
  let level = supply * (floor(code / 32) % 2)
  alter vt5 dc = $&level
  let level = supply * (floor(code / 16) % 2)
  alter vt4 dc = $&level
  let level = supply * (floor(code / 8) % 2)
  alter vt3 dc = $&level
  let level = supply * (floor(code / 4) % 2)
  alter vt2 dc = $&level
  let level = supply * (floor(code / 2) % 2)
  alter vt1 dc = $&level
  let level = supply * (code % 2)
  alter vt0 dc = $&level
  alter vset dc = 0
  alter vreset dc = $&supply
  op
  set point = $curplot
  setplot $store
  let set_v = {$point}.v(xfe.sep) - {$point}.v(xfe.sen)
  alter vset dc = $&supply
  alter vreset dc = 0
  op
  set point = $curplot
  setplot $store
  let reset_v = {$point}.v(xfe.sep) - {$point}.v(xfe.sen)
  let h1[k] = 1e3 * (reset_v - set_v) / 2
  let offset[k] = 1e3 * (reset_v + set_v) / 2
  let value = h1[k]
  echo "h1_code{$c}_mv = $&value"
  let k = k + 1
end
let tap_lsb_mv = (h1[6] - h1[0]) / 63
let offset_max_mv = vecmax(abs(offset))
echo "tap_lsb_mv = $&tap_lsb_mv"
echo "offset_max_mv = $&offset_max_mv"

* gain from the ctle output at tap code 32
alter vt5 dc = $&supply
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
alter vset dc = 0
alter vreset dc = $&supply
ac dec 40 1e8 1e11
set point = $curplot
setplot $store
let response = abs(({$point}.v(xfe.sep) - {$point}.v(xfe.sen)) / ({$point}.v(xfe.cp) - {$point}.v(xfe.cn)))
let freq = real({$point}.frequency)
let gain_lf = response[0]
let gain_6g = 0
let bw_ghz = 0
let k = 0
while k < length(freq)
  if freq[k] <= 6e9
    let gain_6g = response[k]
  end
  if bw_ghz = 0
    if response[k] < gain_lf / sqrt(2)
      let bw_ghz = freq[k] / 1e9
    end
  end
  let k = k + 1
end
echo "gain_lf = $&gain_lf"
echo "gain_6g = $&gain_6g"
echo "bw_ghz = $&bw_ghz"

* tap settling at code 63, from the latch output crossing and from the latch input edge
alter vt5 dc = $&supply
alter vt4 dc = $&supply
alter vt3 dc = $&supply
alter vt2 dc = $&supply
alter vt1 dc = $&supply
alter vt0 dc = $&supply
tran 0.25p 450p
set point = $curplot
meas tran vsupply find v(vdd) at=1p
let half = vsupply / 2
let vd = v(xfe.sep) - v(xfe.sen)
meas tran vd_a find vd at=145p
meas tran vd_b find vd at=295p
meas tran vd_c find vd at=445p
let up_90 = vd_a + 0.9 * (vd_b - vd_a)
let down_90 = vd_b + 0.9 * (vd_c - vd_b)
meas tran up_t90 trig v(tapp) val=$&half fall=1 td=140p targ vd val=$&up_90 rise=1 td=140p
meas tran down_t90 trig v(tapp) val=$&half rise=1 td=290p targ vd val=$&down_90 fall=1 td=290p
meas tran loop_up_t90 trig v(reset_n) val=$&half fall=1 td=140p targ vd val=$&up_90 rise=1 td=140p
meas tran loop_down_t90 trig v(set_n) val=$&half fall=1 td=290p targ vd val=$&down_90 fall=1 td=290p
let tap_t90 = 1e12 * max(up_t90, down_t90)
let loop_t90 = 1e12 * max(loop_up_t90, loop_down_t90)
let step_h1 = 1e3 * (vd_b - vd_a) / 2
setplot $store
let tap_t90_ps = {$point}.tap_t90
let loop_t90_ps = {$point}.loop_t90
let tap_step_h1_mv = {$point}.step_h1
echo "tap_t90_ps = $&tap_t90_ps"
echo "loop_t90_ps = $&loop_t90_ps"
echo "tap_step_h1_mv = $&tap_step_h1_mv"
.endc
.end
