error path in place: tap loop into both summers, tracking of the even summer, power
.include header.spice
.include cells.spice
.param amp=0 code=32.25

* supplies: the error summer and its dac on their own source for the power figure
vdd vdd 0 {vdd}
vdd_err vdd_err 0 {vdd}
iref vdd iref 20u
vidle idle 0 0

* pads behind 50 ohm, a square that changes sign every ckp period, at rest for the operating point
vsq sq 0 pulse(-1 1 150p 20p 20p 146.67p 333.33p)
bpad_p pad_src_p 0 v={0.35+amp/2*v(sq)*u(time-100p)}
bpad_n pad_src_n 0 v={0.35-amp/2*v(sq)*u(time-100p)}
rpad_p pad_src_p pad_p 50
rpad_n pad_src_n pad_n 50

* front end in place: ctle code 0 into the even, error and odd summers
xbias iref idle vcm vb_ctle vb_sum vb_dac vdd 0 bias
xterm pad_p pad_n inp inn vcm 0 term
* dc input for the static curve, a current through the term's bias resistors, zero in the transients
iinject inn inp dc 0
xctle inp inn cp cn 0 0 0 0 vb_ctle vdd 0 ctle
xeven cp cn qo qbo sp sn itap vb_sum tap_gate vdd 0 summer
xeven_dac vdd vdd vdd vdd vdd vdd vb_dac itap vdd 0 dac6
xsa sp sn ckp ap an vdd 0 strongarm
xsr an ap qe qbe vdd 0 srlatch
xload cp cn qe qbe lp ln litap vb_sum ltg vdd 0 summer
xload_dac vdd vdd vdd vdd vdd vdd vb_dac litap vdd 0 dac6

* error path, code from the parameter
bh5 h5 0 v={vdd*(floor(code/32) - 2*floor(code/64))}
bh4 h4 0 v={vdd*(floor(code/16) - 2*floor(code/32))}
bh3 h3 0 v={vdd*(floor(code/8) - 2*floor(code/16))}
bh2 h2 0 v={vdd*(floor(code/4) - 2*floor(code/8))}
bh1 h1 0 v={vdd*(floor(code/2) - 2*floor(code/4))}
bh0 h0 0 v={vdd*(floor(code/1) - 2*floor(code/2))}
xerr cp cn qo qbo xp xn tap_gate isink vb_source vb_sum vdd_err 0 err_summer
xdec h5 h4 h3 th7 th6 th5 th4 th3 th2 th1 vdd_err 0 err_dec
xdac th7 th6 th5 th4 th3 th2 th1 h2 h1 h0 vb_dac isink vb_source vdd_err 0 err_dac
xxa xp xn ckp xap xan vdd 0 strongarm
xxr xan xap qx qbx vdd 0 srlatch
xxdes qx ckp ck1g5 x3 x2 x1 x0 vdd 0 deser4

* odd path on its own input, a square that changes sign every ckn period, so its latch toggles the taps
vodd osq 0 pulse(-1 1 230p 20p 20p 146.67p 333.33p)
bodd_p ocp_src 0 v={0.5+0.02*v(osq)}
bodd_n ocn_src 0 v={0.5-0.02*v(osq)}
rodd_p ocp_src ocp {600*rscale}
rodd_n ocn_src ocn {600*rscale}
xodd ocp ocn qe qbe op on oitap vb_sum otg vdd 0 summer
xodd_dac 0 0 0 0 0 0 vb_dac oitap vdd 0 dac6
xosa op on ckn oap oan vdd 0 strongarm
xosr oan oap qo qbo vdd 0 srlatch

* clocks through 100 ohm with 15 ps edges
vckp ckp_src 0 pulse(0 {vdd} 50p 15p 15p 68.33p 166.67p)
vckn ckn_src 0 pulse({vdd} 0 50p 15p 15p 68.33p 166.67p)
vck1g5 ck1g5_src 0 pulse(0 {vdd} 50p 15p 15p 318.33p 666.67p)
rckp ckp_src ckp 100
rckn ckn_src ckn 100
rck1g5 ck1g5_src ck1g5 100

* routes of the floorplan sketch
ccp cp 0 {7f*cscale}
ccn cn 0 {7f*cscale}
csp sp 0 {1.2f*cscale}
csn sn 0 {1.2f*cscale}
cxp xp 0 {1.2f*cscale}
cxn xn 0 {1.2f*cscale}
cqo qo 0 {4.4f*cscale}
cqbo qbo 0 {3.6f*cscale}
ctap_gate tap_gate 0 {2f*cscale}
cisink isink 0 {1f*cscale}
cvb_source vb_source 0 {1f*cscale}
cckp ckp 0 {8f*cscale}
cckn ckn 0 {6f*cscale}

.csparam vsupply={vdd}

.control
let half = vsupply/2

* power of the error summer and its dac at three codes, pads at rest
foreach level 0.25 32.25 63.25
  alterparam code = $level
  reset
  op
  let power_uw = -1e6*i(vdd_err)*vsupply
  if $level = 0.25
    echo "err_power_code0_uw = $&power_uw"
  end
  if $level = 32.25
    echo "err_power_code32_uw = $&power_uw"
  end
  if $level = 63.25
    echo "err_power_code63_uw = $&power_uw"
  end
end

* tap loop at tap code 63 and error code 32: the odd latch toggles every period, the pads rest
alterparam code = 32.25
reset
tran 1p 1400p 0 1p
let ye = v(sp) - v(sn)
let yx = v(xp) - v(xn)
* the odd latch flips after the ckn edges near 974 and 1141 ps; levels are read just before the next flip
meas tran qflip trig at=900p targ v(qo) val=$&half cross=1
meas tran ye_a find ye at=1120p
meas tran ye_b find ye at=1280p
meas tran yx_a find yx at=1120p
meas tran yx_b find yx at=1280p
let tflip = 900e-12 + qflip
let h1_even = abs(ye_b - ye_a)/2
let h1_error = abs(yx_b - yx_a)/2
let ye90 = ye_a + 0.9*(ye_b - ye_a)
let yx90 = yx_a + 0.9*(yx_b - yx_a)
meas tran te90 when ye=$&ye90 cross=1 from=1130p
meas tran tx90 when yx=$&yx90 cross=1 from=1130p
meas tran qsecond when v(qo)=$&half cross=1 from=1130p
let settle_even = 1e12*(te90 - qsecond)
let settle_error = 1e12*(tx90 - qsecond)
let h1_even_mv = 1e3*h1_even
let h1_error_mv = 1e3*h1_error
let h1_difference_mv = 1e3*(h1_error - h1_even)
echo "tap_h1_even_mv = $&h1_even_mv"
echo "tap_h1_error_mv = $&h1_error_mv"
echo "tap_h1_difference_mv = $&h1_difference_mv"
echo "tap_settle_even_ps = $&settle_even"
echo "tap_settle_error_ps = $&settle_error"

* tracking: the error summer less the even summer at each ckp edge of a 100 mV square on the pads,
* against the same difference at the same even summer output from dc operating points
dc iinject -0.6u 0.6u 0.01u
let ysweep = v(sp) - v(sn)
let gsweep = (v(xp) - v(xn)) - ysweep
set dcplot = $curplot
setplot const
let ysw = {$dcplot}.ysweep
let gsw = {$dcplot}.gsweep
let worst = 0
let worst_zeros = 0
let counted = 0
alterparam amp = 0.1
reset
tran 1p 1400p 0 1p
let ye = v(sp) - v(sn)
let gap = (v(xp) - v(xn)) - ye
foreach at 722p 889p 1055p 1222p
  meas tran yedge find ye at=$at
  meas tran gedge find gap at=$at
  let k = 0
  while k < length(ysw) - 1
    if ysw[k] <= yedge
      if ysw[k+1] > yedge
        let gstatic = gsw[k] + (gsw[k+1] - gsw[k])*(yedge - ysw[k])/(ysw[k+1] - ysw[k])
        let error = abs(gedge - gstatic)
        * the error slicer compares only the ones with h, so the zeros are reported apart
        if yedge > 0
          if error > worst
            let worst = error
          end
        else
          if error > worst_zeros
            let worst_zeros = error
          end
        end
        let counted = counted + 1
      end
    end
    let k = k + 1
  end
end
* an edge outside the dc curve leaves the figure unprinted
if counted = 4
  let tracking_mv = 1e3*worst
  let tracking_zeros_mv = 1e3*worst_zeros
  echo "tracking_error_ones_mv = $&tracking_mv"
  echo "tracking_error_zeros_mv = $&tracking_zeros_mv"
end
.endc
.end
