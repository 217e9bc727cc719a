term high-pass corner, coupling loss and return loss
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
iref vdd iref 20u
xbias iref 0 vcm vb_ctle vb_sum vb_dac vdd 0 bias

* 100 ohm differential port, 1 V differential source voltage
vsrc_p src_p 0 dc 0 ac 0.5
vsrc_n src_n 0 dc 0 ac 0.5 180
rsrc_p src_p pad_p 50
rsrc_n src_n pad_n 50
xterm pad_p pad_n inp inn vcm 0 term

* ctle input pair stand-in with its route
croute_p inp 0 10f
croute_n inn 0 10f
Nin_p out_n inp tail 0 nmos_lvt l=20n nfin=150
Nin_n out_p inn tail 0 nmos_lvt l=20n nfin=150
rload_p vdd out_p 80
rload_n vdd out_n 80
itail tail 0 5m

.control
op
let inp_dc_v = v(inp)
print inp_dc_v

ac dec 200 10k 1g
let response = mag((v(inp)-v(inn))/(v(pad_p)-v(pad_n)))
let plateau = vecmax(response)
let coupling_loss_db = -db(plateau)
let corner_level = plateau/sqrt(2)
meas ac hp_corner_hz when response=corner_level cross=1
let hp_corner_mhz = hp_corner_hz/1e6
print coupling_loss_db hp_corner_mhz

ac dec 200 10meg 6g
let s11 = 2*(v(pad_p)-v(pad_n)) - 1
let s11_db = db(s11)
let s11_worst_db = vecmax(s11_db)
print s11_worst_db
.endc
.end
