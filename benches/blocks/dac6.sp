dac6 transfer, monotonicity and compliance, driving its summer's tap mirror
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
vt5 t5 0 0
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

* opposite latch held set, with its routes
vset set_n 0 0
vreset reset_n 0 {vdd}
xlatch set_n reset_n tapp tapn vdd 0 srlatch
ctapp tapp 0 {12*0.2f*cscale}
ctapn tapn 0 {8*0.2f*cscale}

* even path's tap dac under test
xfe pad_p pad_n ckp ckn iref idle c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 h5 h4 h3 h2 h1 h0 tapp tapn qe qbe qo qbo vdd 0 front_end

* source stepping starts iref at zero current, which needs the 10 Gohm shunt on every node
.option noopiter gminsteps=0 rshunt=1e10

.control
set noaskquit
op
let supply = v(vdd)
setplot new
set store = $curplot
let supply = op1.supply
let current = vector(64)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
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
  op
  let now = -@n.xfe.xsum_e.nitap_b[ids]
  let own = -@n.xfe.xdac_e.nmirror[ids] - @n.xfe.xdac_e.nlsb[ids]
  let high_vdsat = @n.xfe.xdac_e.ncell5_a[vdssat]
  set point = $curplot
  setplot $store
  let current[code] = {$point}.now
  if code = 63
    let own_supply = {$point}.own
    let itap_code63_v = {$point}.v(xfe.itap_e)
    * the msb cell is a stack whose lower device runs in triode, so the upper one holds the margin
    let cell_vds_v = {$point}.v(xfe.xdac_e.cell5)
    let cell_vdsat_v = {$point}.v(xfe.xdac_e.cell5_mid) + {$point}.high_vdsat
    let cell_margin_v = cell_vds_v - cell_vdsat_v
    let switch_vds_v = {$point}.v(xfe.itap_e) - {$point}.v(xfe.xdac_e.cell5)
  end
end

* endpoint fit for inl and dnl, in lsb
let lsb = (current[63] - current[0]) / 63
let inl_max = 0
let dnl_max = 0
let monotonic = 1
foreach c 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let step = (current[$c] - current[$c - 1]) / lsb
  if abs(step - 1) > dnl_max
    let dnl_max = abs(step - 1)
  end
  if step <= 0
    let monotonic = 0
  end
  let inl = abs((current[$c] - current[0]) / lsb - $c)
  if inl > inl_max
    let inl_max = inl
  end
end

let i_code0_ua = current[0] * 1e6
let i_code1_ua = current[1] * 1e6
let i_code32_ua = current[32] * 1e6
let i_code63_ua = current[63] * 1e6
let lsb_ua = lsb * 1e6
let power_mw = supply * (own_supply + current[63]) * 1e3
echo "i_code0_ua = $&i_code0_ua"
echo "i_code1_ua = $&i_code1_ua"
echo "i_code32_ua = $&i_code32_ua"
echo "i_code63_ua = $&i_code63_ua"
echo "lsb_ua = $&lsb_ua"
echo "inl_max = $&inl_max"
echo "dnl_max = $&dnl_max"
echo "monotonic = $&monotonic"
echo "itap_code63_v = $&itap_code63_v"
echo "cell_vds_v = $&cell_vds_v"
echo "cell_vdsat_v = $&cell_vdsat_v"
echo "cell_margin_v = $&cell_margin_v"
echo "switch_vds_v = $&switch_vds_v"
echo "power_mw = $&power_mw"
.endc
.end
