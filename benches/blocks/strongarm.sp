strongarm data slicer in place, fed by the even summer and loaded by its sr latch
.include header.spice
.include cells.spice
.param amp=10m

* supplies: the slicer and its latch on their own source for the power figure
vdd vdd 0 {vdd}
vdd_sa vdd_sa 0 {vdd}
iref vdd iref 20u
vidle idle 0 0

* pads behind 50 ohm, a square wave that changes sign every ckp period, 20 ps edges between the clock edges
vsq sq 0 pulse(-1 1 150p 20p 20p 146.67p 333.33p) ac 1
* the pads rest at 0 V differential for the operating point, so the coupling capacitors start uncharged
bpad_p pad_src_p 0 v={0.35+amp/2*v(sq)*u(time-100p)}
bpad_n pad_src_n 0 v={0.35-amp/2*v(sq)*u(time-100p)}
rpad_p pad_src_p pad_p 50
rpad_n pad_src_n pad_n 50

* front end in place: ctle code 0 into the even, odd and error summers
xbias iref idle vcm vb_ctle vb_sum vb_dac vdd 0 bias
xterm pad_p pad_n inp inn vcm 0 term
xctle inp inn cp cn 0 0 0 0 vb_ctle vdd 0 ctle
xeven cp cn tapp tapn sp sn itap vb_sum tap_gate vdd 0 summer
xeven_dac 0 0 0 0 0 0 vb_dac itap vdd 0 dac6
xodd cp cn q qb op on oitap vb_sum odd_tap_gate vdd 0 summer
xodd_dac vdd 0 0 0 0 0 vb_dac oitap vdd 0 dac6
xerr cp cn tapp tapn xp xn tap_gate isink vb_source vb_sum vdd 0 err_summer
xdec vdd 0 0 th7 th6 th5 th4 th3 th2 th1 vdd 0 err_dec
xdac th7 th6 th5 th4 th3 th2 th1 0 0 0 vb_dac isink vb_source vdd 0 err_dac
xxa xp xn ckp xap xan vdd 0 strongarm
xxr xan xap xq xqb vdd 0 srlatch
* the odd latch holds and the even tap dac sits at code 0, so the slicer sees the square wave about 0 V
vtapp tapp 0 {vdd}
vtapn tapn 0 0

* slicer under test, its latch, the odd summer's tap pair and the deserialiser on the latch
xsa sp sn ck_sa outp outn vdd_sa 0 strongarm
xsr outn outp q qb vdd_sa 0 srlatch
xdes q ckp ck1g5 d3 d2 d1 d0 vdd 0 deser4

* clocks through 100 ohm with 15 ps edges; the slicer has its own copy of ckp for the clock charge
vck_sa ck_sa_src 0 pulse(0 {vdd} 50p 15p 15p 68.33p 166.67p)
rck_sa ck_sa_src ck_sa 100
vckp ckp_src 0 pulse(0 {vdd} 50p 15p 15p 68.33p 166.67p)
rckp ckp_src ckp 100
vck1g5 ck1g5_src 0 pulse(0 {vdd} 50p 15p 15p 318.33p 666.67p)
rck1g5 ck1g5_src ck1g5 100

* routes of the floorplan sketch
ccp cp 0 {7f*cscale}
ccn cn 0 {7f*cscale}
csp sp 0 {1.2f*cscale}
csn sn 0 {1.2f*cscale}
coutp outp 0 {0.6f*cscale}
coutn outn 0 {0.6f*cscale}
cq q 0 {2.4f*cscale}
cqb qb 0 {1.6f*cscale}
cck_sa ck_sa 0 {8f*cscale}

.csparam vsupply={vdd}

.control
let half = vsupply/2
* pad amplitude for 5 mV and 1 mV at the slicer input, from a first run at 10 mV on the pads
tran 1p 1000p 0 1p
let ydiff = v(sp) - v(sn)
meas tran ycal0 find ydiff at=722p
meas tran ycal1 find ydiff at=889p
* the gain lives in the constants plot, which the later runs leave in place
set calplot = $curplot
setplot const
let gain = ({$calplot}.ycal1 - {$calplot}.ycal0)/20m
echo "pads_to_slicer_gain = $&gain"
foreach level 5m 1m
  let pad = $level/gain
  alterparam amp = $&pad
  reset
  tran 0.5p 1100p 0 0.5p
  * the input at the slicer on the edges at 724.7 and 891.3 ps, and the decisions they make
  let ydiff = v(sp) - v(sn)
  meas tran yin0 find ydiff at=722p
  meas tran yin1 find ydiff at=889p
  let input_mv = 1e3*min(abs(yin1), abs(yin0))
  * a negative input on the fifth edge clears q, a positive one on the sixth sets it; at 1 mV a
  * systematic offset can win, so the decisions are checked before any delay is measured
  meas tran qafter5 find v(q) at=800p
  meas tran qafter6 find v(q) at=966p
  let right = (qafter5 lt half)*(qafter6 gt half)
  if right > 0.5
    * the negative input pulls outp down and the positive one pulls outn down
    meas tran tsa0 trig v(ck_sa) val=$&half rise=5 targ v(outp) val=$&half fall=1 td=700p
    meas tran tsa1 trig v(ck_sa) val=$&half rise=6 targ v(outn) val=$&half fall=1 td=870p
    meas tran tq0 trig v(ck_sa) val=$&half rise=5 targ v(q) val=$&half fall=1 td=700p
    meas tran tq1 trig v(ck_sa) val=$&half rise=6 targ v(q) val=$&half rise=1 td=870p
    let sa_ps = 1e12*max(tsa1, tsa0)
    let q_ps = 1e12*max(tq1, tq0)
    let latch_ps = 1e12*max(tq1 - tsa1, tq0 - tsa0)
  end
  if $level = 5m
    echo "slicer_input_5mv_mv = $&input_mv"
    echo "decisions_5mv_right = $&right"
    if right > 0.5
      echo "clk_to_out_5mv_ps = $&sa_ps"
      echo "clk_to_latch_5mv_ps = $&q_ps"
      echo "latch_delay_5mv_ps = $&latch_ps"
    end
    * power over two periods, clock charge over the rising half, kickback at the summer around the edge
    meas tran isupply avg i(vdd_sa) from=724.7p to=1058p
    meas tran qclk integ i(vck_sa) from=700p to=790p
    let power_uw = -1e6*isupply*vsupply
    let clk_cap_ff = -1e15*qclk/vsupply
    echo "power_uw = $&power_uw"
    echo "clk_cap_ff = $&clk_cap_ff"
    meas tran kbase find ydiff at=720p
    meas tran kmax max ydiff from=720p to=760p
    meas tran kmin min ydiff from=720p to=760p
    let kick_diff_mv = 1e3*max(abs(kmax - kbase), abs(kmin - kbase))
    echo "kick_diff_mv = $&kick_diff_mv"
  else
    echo "slicer_input_1mv_mv = $&input_mv"
    echo "decisions_1mv_right = $&right"
    if right > 0.5
      echo "clk_to_out_1mv_ps = $&sa_ps"
      echo "clk_to_latch_1mv_ps = $&q_ps"
      echo "latch_delay_1mv_ps = $&latch_ps"
    end
  end
end
.endc
.end
