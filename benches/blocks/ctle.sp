ctle operating point, power and pole
.include header.spice
.include cells.spice

* supply and bias stand-in
vdd vdd 0 {vdd}
vdd_dut vdd_dut 0 {vdd}
iref vdd vb_ctle 20u
Nref vb_ctle vb_ctle 0 0 nmos_lvt l=20n nfin=2
vcm cm 0 0.55
vin_p in_p cm dc 0 ac 0.5
vin_n in_n cm dc 0 ac 0.5 180

.subckt load outp outn vdd vss
Nin_p vdd outp tail vss nmos_lvt l=20n nfin=24
Nin_n vdd outn tail vss nmos_lvt l=20n nfin=24
itail tail vss 240u
croute_p outp vss 10f
croute_n outn vss 10f
.ends

* code 0 and code 15
xlow in_p in_n lowp lown 0 0 0 0 vb_ctle vdd_dut 0 ctle
xhigh in_p in_n highp highn vdd vdd vdd vdd vb_ctle vdd 0 ctle
xload_low lowp lown vdd 0 load
xload_high highp highn vdd 0 load

* drawn load resistor, for the pole estimate
.csparam rd_load={600*rscale}

.control
set noaskquit
op
let power_mw = -i(vdd_dut)*v(vdd_dut)*1e3
let out_cm = v(lowp)
let source_cm = v(xlow.sp)
let pair_gm_ms = @n.xlow.npair_p[gm]*1e3
let pair_margin = v(lowp) - v(xlow.sp) - (v(cm) - v(xlow.sp) - @n.xlow.npair_p[vth])
let tail_margin = v(xlow.sp) - (v(vb_ctle) - @n.xlow.ntail_p[vth])
let tail_gds_ms = @n.xlow.ntail_p[gds]*1e3
let switch_ron = 1/@n.xlow.nsw0[gds]
let gain_hf = @n.xlow.npair_p[gm]*rd_load
echo "power_mw = $&power_mw"
echo "out_cm = $&out_cm"
echo "source_cm = $&source_cm"
echo "pair_gm_ms = $&pair_gm_ms"
echo "pair_margin = $&pair_margin"
echo "tail_margin = $&tail_margin"
echo "tail_gds_ms = $&tail_gds_ms"
echo "switch_ron = $&switch_ron"
ac dec 100 100meg 100g
let low = v(lowp) - v(lown)
let high = v(highp) - v(highn)
meas ac gain_low_db find vdb(low) at=100meg
meas ac gain_high_db find vdb(high) at=100meg
meas ac peak_high_db max vdb(high)
let low_3db = gain_low_db - 3
meas ac bw_low when vdb(low)=low_3db fall=1
meas ac gain_6g_high_db find vdb(high) at=6g
meas ac gain_6g_low_db find vdb(low) at=6g

* degeneration pole from the top code over code 0, which cancels the output pole
let ratio = high/low
let lead = ph(ratio)
meas ac lead_max max lead
let lead_near = lead_max*0.99
meas ac lead_rise when lead=lead_near rise=1
meas ac lead_fall when lead=lead_near fall=1
let lead_freq = sqrt(lead_rise*lead_fall)
let ratio_rel = mag(ratio)/mag(ratio[0])
meas ac ratio_hf find ratio_rel at=90g
let zero_ghz = lead_freq/sqrt(ratio_hf)/1e9
* pole from the zero and the top code's low-frequency degeneration
let pole_ghz = zero_ghz*op1.gain_hf/mag(high[0])
let gain_hf = op1.gain_hf
echo "zero_ghz = $&zero_ghz"
echo "gain_hf = $&gain_hf"
echo "pole_ghz = $&pole_ghz"
.endc
.end
