summer gain, tap step and tap settling
.include header.spice
.include cells.spice
.param incm=0.50

.subckt slicer_pair_load out
* data and error slicer input pairs of 24 fins each, with their 5 fF, and 10 fF of route
* the 10 mV drain bias keeps the channel formed without a singular operating point
vslicer_drain drain 0 10m
Ngates drain out 0 0 nmos_lvt l=20n nfin=48
Cslicers out 0 {10f*cscale}
Croute out 0 {10f*cscale}
.ends

* supplies and bias stand-ins
vdd vdd 0 {vdd}
vsum vdd_sum 0 {vdd}
isum vdd vb_sum 20u
Nsum_ref vb_sum vb_sum 0 0 nmos_lvt l=20n nfin=2
idac vdd vb_dac 10u
Ndac_ref vb_dac vb_dac 0 0 nmos_lvt l=20n nfin=1

* summer under test, tap gates and code held by sources
vinp inp 0 dc {incm} ac 0.5
vinn inn 0 dc {incm} ac -0.5
vtapp tapp 0 {vdd}
vtapn tapn 0 0
vc5 code5 0 {vdd}
vc4 code4 0 0
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
xdut inp inn tapp tapn outp outn itap vb_sum tap_gate vdd_sum 0 summer
xdac code5 code4 code3 code2 code1 code0 vb_dac itap vdd 0 dac6
xloadp outp slicer_pair_load
xloadn outn slicer_pair_load

* tap step copy, complementary tap gates with 10 ps edges, code 63
vstep_p step_tapp 0 pwl(0 {vdd} 150p {vdd} 162.5p 0 300p 0 312.5p {vdd})
vstep_n step_tapn 0 pwl(0 0 150p 0 162.5p {vdd} 300p {vdd} 312.5p 0)
xstep inp inn step_tapp step_tapn step_outp step_outn step_itap vb_sum step_tap_gate vdd 0 summer
xstep_dac vdd vdd vdd vdd vdd vdd vb_dac step_itap vdd 0 dac6
xstep_loadp step_outp slicer_pair_load
xstep_loadn step_outn slicer_pair_load

* tap loop copy, tap gates from the sr latch, code 63
vset set_n 0 pwl(0 0 20p 0 32.5p {vdd} 300p {vdd} 312.5p 0 360p 0 372.5p {vdd})
vreset reset_n 0 pwl(0 {vdd} 150p {vdd} 162.5p 0 210p 0 222.5p {vdd})
xlatch set_n reset_n loop_tapp loop_tapn vdd 0 srlatch
xloop inp inn loop_tapp loop_tapn loop_outp loop_outn loop_itap vb_sum loop_tap_gate vdd 0 summer
xloop_dac vdd vdd vdd vdd vdd vdd vb_dac loop_itap vdd 0 dac6
xloop_loadp loop_outp slicer_pair_load
xloop_loadn loop_outn slicer_pair_load
cdeser_p loop_tapp 0 {1f*cscale}
cdeser_n loop_tapn 0 {1f*cscale}

.control
op
let supply = v(vdd)
setplot new
set store = $curplot
let supply = op1.supply
let vd_high = vector(7)
let vd_low = vector(7)
let cm_high = vector(7)
let codes = vector(7)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 8
let codes[3] = 16
let codes[4] = 32
let codes[5] = 48
let codes[6] = 63

* operating point at mid code, tap high
alter vc5 dc = $&supply
op
set point = $curplot
setplot $store
let power_mw = -{$point}.i(vsum) * supply * 1e3
let out_cm = ({$point}.v(outp) + {$point}.v(outn)) / 2
let tail_v = {$point}.v(xdut.tail)
let tap_tail_v = {$point}.v(xdut.tap_tail)
let itap_v = {$point}.v(itap)
let out_low = ({$point}.v(outp) + {$point}.v(outn)) / 2 - abs({$point}.v(outp) - {$point}.v(outn)) / 2
let load_drop_v = supply - out_low
let pair_vds_min = out_low - tail_v

* tap step per code, both tap states
let k = 0
while k < 7
  let code = codes[k]
  let level = supply * (floor(code / 32) % 2)
  alter vc5 dc = $&level
  let level = supply * (floor(code / 16) % 2)
  alter vc4 dc = $&level
  let level = supply * (floor(code / 8) % 2)
  alter vc3 dc = $&level
  let level = supply * (floor(code / 4) % 2)
  alter vc2 dc = $&level
  let level = supply * (floor(code / 2) % 2)
  alter vc1 dc = $&level
  let level = supply * (code % 2)
  alter vc0 dc = $&level
  alter vtapp dc = $&supply
  alter vtapn dc = 0
  op
  set point = $curplot
  setplot $store
  let vd_high[k] = {$point}.v(outp) - {$point}.v(outn)
  let cm_high[k] = ({$point}.v(outp) + {$point}.v(outn)) / 2
  alter vtapp dc = 0
  alter vtapn dc = $&supply
  op
  set point = $curplot
  setplot $store
  let vd_low[k] = {$point}.v(outp) - {$point}.v(outn)
  let k = k + 1
end
let h1_mv = 1e3 * (vd_low - vd_high) / 2
let offset_mv = 1e3 * (vd_low + vd_high) / 2
let h1_code0_mv = h1_mv[0]
let h1_code1_mv = h1_mv[1]
let h1_code8_mv = h1_mv[2]
let h1_code16_mv = h1_mv[3]
let h1_code32_mv = h1_mv[4]
let h1_code48_mv = h1_mv[5]
let h1_code63_mv = h1_mv[6]
let tap_lsb_mv = (h1_mv[6] - h1_mv[0]) / 63
let offset_max_mv = vecmax(abs(offset_mv))
let out_cm_code0 = cm_high[0]
let out_cm_code63 = cm_high[6]

* small-signal gain at mid code
alter vc5 dc = $&supply
alter vc4 dc = 0
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
alter vtapp dc = $&supply
alter vtapn dc = 0
ac dec 40 1e8 1e11
set point = $curplot
setplot $store
let response = abs({$point}.v(outp) - {$point}.v(outn))
let freq = real({$point}.frequency)
let gain_lf = response[0]
let k = 0
let gain_6g = 0
let bw_ghz = 0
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

* tap settling, from the tap gate crossing and from the first latch output edge
tran 0.25p 450p
set point = $curplot
meas tran vsupply find v(vdd) at=1p
let half = vsupply / 2
let vd = v(step_outp) - v(step_outn)
meas tran vd_a find vd at=145p
meas tran vd_b find vd at=295p
meas tran vd_c find vd at=445p
let up_10 = vd_a + 0.1 * (vd_b - vd_a)
let up_90 = vd_a + 0.9 * (vd_b - vd_a)
let down_10 = vd_b + 0.1 * (vd_c - vd_b)
let down_90 = vd_b + 0.9 * (vd_c - vd_b)
meas tran up_t10 trig v(step_tapn) val=$&half rise=1 targ vd val=$&up_10 rise=1 td=140p
meas tran up_t90 trig v(step_tapn) val=$&half rise=1 targ vd val=$&up_90 rise=1 td=140p
meas tran down_t10 trig v(step_tapp) val=$&half rise=1 td=290p targ vd val=$&down_10 fall=1 td=290p
meas tran down_t90 trig v(step_tapp) val=$&half rise=1 td=290p targ vd val=$&down_90 fall=1 td=290p
let step_t90 = 1e12 * max(up_t90, down_t90)
let step_t10_90 = 1e12 * max(up_t90 - up_t10, down_t90 - down_t10)
let step_h1 = 1e3 * (vd_b - vd_a) / 2

let vl = v(loop_outp) - v(loop_outn)
meas tran vl_a find vl at=145p
meas tran vl_b find vl at=295p
meas tran vl_c find vl at=445p
let up_90 = vl_a + 0.9 * (vl_b - vl_a)
let down_90 = vl_b + 0.9 * (vl_c - vl_b)
meas tran loop_up_t90 trig v(loop_tapn) val=$&half rise=1 targ vl val=$&up_90 rise=1 td=140p
meas tran loop_down_t90 trig v(loop_tapp) val=$&half rise=1 td=290p targ vl val=$&down_90 fall=1 td=290p
meas tran skew_up trig v(loop_tapn) val=$&half rise=1 targ v(loop_tapp) val=$&half fall=1 td=140p
meas tran skew_down trig v(loop_tapp) val=$&half rise=1 td=290p targ v(loop_tapn) val=$&half fall=1 td=290p
let loop_t90 = 1e12 * max(loop_up_t90, loop_down_t90)
let loop_skew = 1e12 * max(skew_up, skew_down)

setplot $store
let tap_t90_ps = {$point}.step_t90
let tap_t10_90_ps = {$point}.step_t10_90
let tap_step_h1_mv = {$point}.step_h1
let loop_t90_ps = {$point}.loop_t90
let latch_skew_ps = {$point}.loop_skew

print gain_lf gain_6g bw_ghz
print h1_code0_mv h1_code1_mv h1_code8_mv h1_code16_mv h1_code32_mv h1_code48_mv h1_code63_mv tap_lsb_mv
print tap_t10_90_ps tap_t90_ps tap_step_h1_mv loop_t90_ps latch_skew_ps
print out_cm out_cm_code0 out_cm_code63 power_mw
print tail_v tap_tail_v itap_v load_drop_v pair_vds_min
print offset_max_mv
.endc
.end
