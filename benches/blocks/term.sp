term high-pass corner, coupling loss and return loss, driving the ctle
.include header.spice
.include cells.spice
.include front_end.spice

vdd vdd 0 {vdd}
iref vdd iref 20u
vidle idle 0 0

* 100 ohm differential port, 1 V differential source voltage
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

xfe pad_p pad_n ckp ckn iref idle c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 h5 h4 h3 h2 h1 h0 qo qbo qe qbe qo qbo vdd 0 front_end

* source stepping starts iref at zero current, which needs the 10 Gohm shunt on every node
.option noopiter gminsteps=0 rshunt=1e10

.control
set noaskquit
op
let supply = v(vdd)
set level = "$&supply"
let inp_dc_v = v(xfe.inp)
let vcm_v = v(xfe.vcm)
echo "inp_dc_v = $&inp_dc_v"
echo "vcm_v = $&vcm_v"

* coupling response pad to ctle input at code 0
ac dec 200 10k 1g
let response = mag((v(xfe.inp) - v(xfe.inn)) / (v(pad_p) - v(pad_n)))
let plateau = vecmax(response)
let coupling_loss_db = -db(plateau)
let corner_level = plateau / sqrt(2)
meas ac hp_corner_hz when response=corner_level cross=1
let hp_corner_mhz = hp_corner_hz / 1e6
echo "coupling_loss_db = $&coupling_loss_db"
echo "hp_corner_mhz = $&hp_corner_mhz"

* return loss at the least and the most boost
ac dec 100 10meg 6g
let s11_code0_db = vecmax(db(2 * (v(pad_p) - v(pad_n)) - 1))
echo "s11_code0_db = $&s11_code0_db"
alter vc3 dc = $level
alter vc2 dc = $level
alter vc1 dc = $level
alter vc0 dc = $level
ac dec 100 10meg 6g
let s11_code15_db = vecmax(db(2 * (v(pad_p) - v(pad_n)) - 1))
echo "s11_code15_db = $&s11_code15_db"
.endc
.end
