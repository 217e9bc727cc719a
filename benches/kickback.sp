kickback of the error path on the even data slicer's trip point

* two copies of the front end from pads to slicers, copy a with the error path and copy b without it.
* each copy's pads are set by bisection on a running clocked transient, and the trip point is read
* as the even summer output at the sampling edge, so the coupling capacitors' droop drops out.

vdd vdd 0 {vdd}
vidle idle 0 0
.csparam vsupply={vdd}

* clocks through 100 ohm with 15 ps edges, ckn the complement of ckp
vckp_a ckp_a_src 0 pulse(0 {vdd} 50p 15p 15p 68.33p 166.67p)
vckn_a ckn_a_src 0 pulse({vdd} 0 50p 15p 15p 68.33p 166.67p)
vckp_b ckp_b_src 0 pulse(0 {vdd} 50p 15p 15p 68.33p 166.67p)
vckn_b ckn_b_src 0 pulse({vdd} 0 50p 15p 15p 68.33p 166.67p)
rckp_a ckp_a_src ckp_a 100
rckn_a ckn_a_src ckn_a 100
rckp_b ckp_b_src ckp_b 100
rckn_b ckn_b_src ckn_b 100

* held tap state at tap code 0, so the trip lies near 0 V, and the error code on node code
vtapp tapp 0 {vdd}
vtapn tapn 0 0
vt5 t5 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vcode code 0 0.25
bh5 h5 0 v={vdd*(floor(v(code)/32) - 2*floor(v(code)/64))}
bh4 h4 0 v={vdd*(floor(v(code)/16) - 2*floor(v(code)/32))}
bh3 h3 0 v={vdd*(floor(v(code)/8) - 2*floor(v(code)/16))}
bh2 h2 0 v={vdd*(floor(v(code)/4) - 2*floor(v(code)/8))}
bh1 h1 0 v={vdd*(floor(v(code)/2) - 2*floor(v(code)/4))}
bh0 h0 0 v={vdd*(floor(v(code)/1) - 2*floor(v(code)/2))}

* pads of each copy behind 50 ohm, differential level from pad_a and pad_b
vpad_a pad_a 0 0
vpad_b pad_b 0 0
bpa_p pa_src_p 0 v={0.35+v(pad_a)/2}
bpa_n pa_src_n 0 v={0.35-v(pad_a)/2}
bpb_p pb_src_p 0 v={0.35+v(pad_b)/2}
bpb_n pb_src_n 0 v={0.35-v(pad_b)/2}
rpa_p pa_src_p pa_p 50
rpa_n pa_src_n pa_n 50
rpb_p pb_src_p pb_p 50
rpb_n pb_src_n pb_n 50

* copy a: term, bias, ctle code 0, even and odd paths, error path
iref_a vdd iref_a 20u
xbias_a iref_a idle vcm_a vb_ctle_a vb_sum_a vb_dac_a vdd 0 bias
xterm_a pa_p pa_n inp_a inn_a vcm_a 0 term
xctle_a inp_a inn_a cp_a cn_a 0 0 0 0 vb_ctle_a vdd 0 ctle
xeven_a cp_a cn_a tapp tapn sp_a sn_a itap_a vb_sum_a tg_a vdd 0 summer
xeven_dac_a t5 t4 t3 t2 t1 t0 vb_dac_a itap_a vdd 0 dac6
xsa_a sp_a sn_a ckp_a ap_a an_a vdd 0 strongarm
xsr_a an_a ap_a q_a qb_a vdd 0 srlatch
xodd_a cp_a cn_a tapn tapp op_a on_a oitap_a vb_sum_a otg_a vdd 0 summer
xodd_dac_a t5 t4 t3 t2 t1 t0 vb_dac_a oitap_a vdd 0 dac6
xosa_a op_a on_a ckn_a oap_a oan_a vdd 0 strongarm
xosr_a oan_a oap_a oq_a oqb_a vdd 0 srlatch
xerr_a cp_a cn_a tapp tapn xp_a xn_a tg_a isink_a vbs_a vb_sum_a vdd 0 err_summer
xdec_a h5 h4 h3 th7_a th6_a th5_a th4_a th3_a th2_a th1_a vdd 0 err_dec
xdac_a th7_a th6_a th5_a th4_a th3_a th2_a th1_a h2 h1 h0 vb_dac_a isink_a vbs_a vdd 0 err_dac
xxa_a xp_a xn_a ckp_a xap_a xan_a vdd 0 strongarm
xxr_a xan_a xap_a xq_a xqb_a vdd 0 srlatch

* copy b: the same without the error path
iref_b vdd iref_b 20u
xbias_b iref_b idle vcm_b vb_ctle_b vb_sum_b vb_dac_b vdd 0 bias
xterm_b pb_p pb_n inp_b inn_b vcm_b 0 term
xctle_b inp_b inn_b cp_b cn_b 0 0 0 0 vb_ctle_b vdd 0 ctle
xeven_b cp_b cn_b tapp tapn sp_b sn_b itap_b vb_sum_b tg_b vdd 0 summer
xeven_dac_b t5 t4 t3 t2 t1 t0 vb_dac_b itap_b vdd 0 dac6
xsa_b sp_b sn_b ckp_b ap_b an_b vdd 0 strongarm
xsr_b an_b ap_b q_b qb_b vdd 0 srlatch
xodd_b cp_b cn_b tapn tapp op_b on_b oitap_b vb_sum_b otg_b vdd 0 summer
xodd_dac_b t5 t4 t3 t2 t1 t0 vb_dac_b oitap_b vdd 0 dac6
xosa_b op_b on_b ckn_b oap_b oan_b vdd 0 strongarm
xosr_b oan_b oap_b oq_b oqb_b vdd 0 srlatch

* routes in um at croute a um (0.2 fF, make netlist; make doubled doubles it):
.include ../build/spice/routes.spice
* ctle to the summers 35 um with the error summer and 25 um without
ccp_a cp_a 0 {35*croute*cscale}
ccn_a cn_a 0 {35*croute*cscale}
ccp_b cp_b 0 {25*croute*cscale}
ccn_b cn_b 0 {25*croute*cscale}
csp_a sp_a 0 {6*croute*cscale}
csn_a sn_a 0 {6*croute*cscale}
csp_b sp_b 0 {6*croute*cscale}
csn_b sn_b 0 {6*croute*cscale}
cxp_a xp_a 0 {6*croute*cscale}
cxn_a xn_a 0 {6*croute*cscale}
cop_a op_a 0 {6*croute*cscale}
con_a on_a 0 {6*croute*cscale}
cop_b op_b 0 {6*croute*cscale}
con_b on_b 0 {6*croute*cscale}
ctg_a tg_a 0 {10*croute*cscale}
cckp_a ckp_a 0 {40*croute*cscale}
cckp_b ckp_b 0 {40*croute*cscale}
cckn_a ckn_a 0 {30*croute*cscale}
cckn_b ckn_b 0 {30*croute*cscale}

.tran 2p 40n 0 2p

.control
save v(ap_a) v(an_a) v(ap_b) v(an_b) v(sp_a) v(sn_a) v(sp_b) v(sn_b)
let half = vsupply/2
let worst = 0
let failed = 0
* the rising ckp edges cross vdd/2 at 57.5 ps and every 166.67 ps after
foreach code 0 32 63
  reset
  delete all
  save v(ap_a) v(an_a) v(ap_b) v(an_b) v(sp_a) v(sn_a) v(sp_b) v(sn_b)
  let code_level = $code + 0.25
  alter vcode dc = $&code_level
  * +-8 mV at the pads: with doubled wire loads the trip at ss_hot left a bracket of +-4 mV
  let lo_a = -0.008
  let hi_a = 0.008
  let lo_b = -0.008
  let hi_b = 0.008
  let ylo_a = 0
  let yhi_a = 0
  let ylo_b = 0
  let yhi_b = 0
  * one cycle at 0 V charges the coupling capacitors as the operating point left them
  alter vpad_a dc = 0
  alter vpad_b dc = 0
  let tread = 57.5e-12 + 75e-12
  stop when time > $&tread
  run
  let edge = 57.5e-12 + 166.67e-12
  let probe = 0
  * probes 0 and 1 are the bracket ends, the next ten halve it
  while probe < 12
    if probe = 0
      let set_a = lo_a
      let set_b = lo_b
    end
    if probe = 1
      let set_a = hi_a
      let set_b = hi_b
    end
    if probe > 1
      let set_a = (lo_a + hi_a)/2
      let set_b = (lo_b + hi_b)/2
    end
    alter vpad_a dc = $&set_a
    alter vpad_b dc = $&set_b
    let tread = edge - 2e-12
    delete all
    stop when time > $&tread
    resume
    let last = length(v(sp_a)) - 1
    let y_a = v(sp_a)[last] - v(sn_a)[last]
    let y_b = v(sp_b)[last] - v(sn_b)[last]
    let tread = edge + 75e-12
    delete all
    stop when time > $&tread
    resume
    * the slicers' own outputs give the decision before the latches have settled near the trip
    let last = length(v(ap_a)) - 1
    let d_a = (v(ap_a)[last] - v(an_a)[last]) gt 0
    let d_b = (v(ap_b)[last] - v(an_b)[last]) gt 0
    if probe = 0
      if d_a > 0.5
        let failed = 1
      end
      if d_b > 0.5
        let failed = 1
      end
      let ylo_a = y_a
      let ylo_b = y_b
    end
    if probe = 1
      if d_a < 0.5
        let failed = 1
      end
      if d_b < 0.5
        let failed = 1
      end
      let yhi_a = y_a
      let yhi_b = y_b
    end
    if probe > 1
      if d_a > 0.5
        let hi_a = set_a
        let yhi_a = y_a
      else
        let lo_a = set_a
        let ylo_a = y_a
      end
      if d_b > 0.5
        let hi_b = set_b
        let yhi_b = y_b
      else
        let lo_b = set_b
        let ylo_b = y_b
      end
    end
    let edge = edge + 166.67e-12
    let probe = probe + 1
  end
  let trip_a = 1e3*(ylo_a + yhi_a)/2
  let trip_b = 1e3*(ylo_b + yhi_b)/2
  let shift = trip_a - trip_b
  echo "trip_with_code{$code}_mv = $&trip_a"
  echo "trip_without_code{$code}_mv = $&trip_b"
  echo "kickback_code{$code}_mv = $&shift"
  if abs(shift) > worst
    let worst = abs(shift)
  end
end
* a bracket that held no trip point leaves the figure unprinted, so the row fails
if failed > 0
  echo "kickback bracket failed"
else
  echo "kickback_shift_mv = $&worst"
end
.endc
.end
