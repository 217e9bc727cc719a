input differential return loss, 100 ohm reference, every ctle code
.param code=0

vdd vdd 0 {vdd}
iref vdd iref 20u
xbias iref 0 vcm vb_ctle vb_sum vb_dac vdd 0 bias
* nodesets spare the bias loop a singular first iteration
.nodeset v(iref)=0.4 v(xbias.pgate)=0.3 v(vb_ctle)=0.4 v(vb_sum)=0.4 v(vb_dac)=0.4 v(vcm)=0.55

* 100 ohm differential port, 1 V differential source voltage
vsrc_p src_p 0 dc 0 ac 0.5
vsrc_n src_n 0 dc 0 ac 0.5 180
rsrc_p src_p pad_p 50
rsrc_n src_n pad_n 50
xterm pad_p pad_n inp inn vcm 0 term

* ctle with its input route, code from the parameter
croute_p inp 0 10f
croute_n inn 0 10f
vcode3 code3 0 {vdd*floor(code/8)}
vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode0 code0 0 {vdd*(code-2*floor(code/2))}
xctle inp inn outp outn code3 code2 code1 code0 vb_ctle vdd 0 ctle

* summer input pair stand-in
Nsum_p vdd outp sum_tail 0 nmos_lvt l=20n nfin=24
Nsum_n vdd outn sum_tail 0 nmos_lvt l=20n nfin=24
isum sum_tail 0 240u
csum_p outp 0 10f
csum_n outn 0 10f

.control
set worst = -1000
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $step
  reset
  ac dec 100 10meg 6g
  let s11_db = db(2*(v(pad_p)-v(pad_n)) - 1)
  let highest = vecmax(s11_db)
  if highest > $worst
    set worst = "$&highest"
  end
  destroy all
end
echo "s11_worst_db = $worst"
.endc
.end
