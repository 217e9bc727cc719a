dac6 transfer, monotonicity and compliance
.include header.spice
.include cells.spice

* supplies and bias stand-in
vdd vdd 0 {vdd}
vdac vdda 0 {vdd}
ibias vdd vb_dac 10u
Nbias vb_dac vb_dac 0 0 nmos_lvt l=20n nfin=1

* code bits and output, iout held near the summer's itap level
vc5 code5 0 0
vc4 code4 0 0
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
vout iout 0 0.4
xdut code5 code4 code3 code2 code1 code0 vb_dac iout vdda 0 dac6
.nodeset v(vb_dac)=0.4 v(xdut.mirror)=0.45 v(xdut.unit)=0.28

.control
op
let supply = v(vdd)
setplot new
set store = $curplot
let supply = op1.supply
let current = vector(64)
let power = 0
let code = 0
while code < 64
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
  op
  set point = $curplot
  setplot $store
  let current[code] = -{$point}.i(vout)
  if code = 63
    let power = -{$point}.i(vdac) * supply
  end
  let code = code + 1
end

* endpoint fit for inl and dnl, in lsb
let lsb = (current[63] - current[0]) / 63
let inl_max = 0
let dnl_max = 0
let monotonic = 1
let code = 1
while code < 64
  let step = (current[code] - current[code - 1]) / lsb
  if abs(step - 1) > dnl_max
    let dnl_max = abs(step - 1)
  end
  if step <= 0
    let monotonic = 0
  end
  let inl = abs((current[code] - current[0]) / lsb - code)
  if inl > inl_max
    let inl_max = inl
  end
  let code = code + 1
end

* compliance at full scale, against the 0.4 V point
dc vout 0.2 $&supply 0.01
set point = $curplot
setplot $store
let full = -{$point}.i(vout)
let at_low = full[0]
let at_high = full[length(full) - 1]
let nominal = current[63]

let i_code0_ua = current[0] * 1e6
let i_code1_ua = current[1] * 1e6
let i_code32_ua = current[32] * 1e6
let i_code63_ua = current[63] * 1e6
let lsb_ua = lsb * 1e6
let compliance_low_pct = 100 * (at_low - nominal) / nominal
let compliance_high_pct = 100 * (at_high - nominal) / nominal
let power_mw = power * 1e3
print i_code0_ua i_code1_ua i_code32_ua i_code63_ua lsb_ua
print inl_max dnl_max monotonic
print compliance_low_pct compliance_high_pct power_mw
.endc
.end
