summer headroom with the error threshold and the tap at full scale
.include header.spice
.include cells.spice

* the front end in place: term, bias, ctle code 0, even, odd and error summers with their slicers
vdd vdd 0 {vdd}
iref vdd iref 20u
vidle idle 0 0
xbias iref idle vcm vb_ctle vb_sum vb_dac vdd 0 bias
vpad pad 0 0.35
rpad_p pad pad_p 50
rpad_n pad pad_n 50
xterm pad_p pad_n inp inn vcm 0 term
* dc input from a current through the term's bias resistors
iinject inn inp dc 0
xctle inp inn cp cn 0 0 0 0 vb_ctle vdd 0 ctle
xeven cp cn tapp tapn sp sn itap vb_sum tap_gate vdd 0 summer
xeven_dac vdd vdd vdd vdd vdd vdd vb_dac itap vdd 0 dac6
xsa sp sn 0 ap an vdd 0 strongarm
xsr an ap q qb vdd 0 srlatch
xodd cp cn tapn tapp op on oitap vb_sum odd_tap_gate vdd 0 summer
xodd_dac vdd vdd vdd vdd vdd vdd vb_dac oitap vdd 0 dac6
xosa op on 0 oap oan vdd 0 strongarm
xosr oan oap oq oqb vdd 0 srlatch
xerr cp cn tapp tapn xp xn tap_gate isink vb_source vb_sum vdd 0 err_summer
xdec vdd vdd vdd th7 th6 th5 th4 th3 th2 th1 vdd 0 err_dec
xdac th7 th6 th5 th4 th3 th2 th1 vdd vdd vdd vb_dac isink vb_source vdd 0 err_dac
xxa xp xn 0 xap xan vdd 0 strongarm
xxr xan xap xq xqb vdd 0 srlatch
vtapp tapp 0 {vdd}
vtapn tapn 0 0

.csparam vsupply={vdd}

.control
let least = 1
let reached = 0
* both states of the odd latch, the input where the error summer's outputs cross, y = h
foreach state 1 0
  if $state = 1
    alter vtapp dc = $&vsupply
    alter vtapn dc = 0
  else
    alter vtapp dc = 0
    alter vtapn dc = $&vsupply
  end
  dc iinject 0 2u 0.02u
  let ex = v(xp) - v(xn)
  * with the full tap against it the summers may not reach y = h; the measure runs only when they do
  if vecmax(ex) < 0
    echo "tap state $state: the summers cannot reach y = h against the tap"
    continue
  end
  meas dc itrip when ex=0 cross=1
  let reached = reached + 1
  alter iinject dc = $&itrip
  op
  let y = 1e3*(v(sp) - v(sn))
  echo "tap state $state: even summer at $&y mV where the error summer crosses"
  * vds less vdssat; a same-gate stack counts as one device from its top drain to its bottom source
  * against the top device's vdssat, and the dummies of the error summer are off
  let margin = v(sn) - v(xeven.tail) - @n.xeven.nin_p[vdssat]
  echo "margin xeven.nin_p $&margin"
  if margin < least
    let least = margin
  end
  let margin = v(sp) - v(xeven.tail) - @n.xeven.nin_n[vdssat]
  echo "margin xeven.nin_n $&margin"
  if margin < least
    let least = margin
  end
  let margin = v(xeven.tail) - @n.xeven.ntail[vdssat]
  echo "margin xeven.ntail $&margin"
  if margin < least
    let least = margin
  end
  let margin = v(sp) - v(xeven.tap_tail) - @n.xeven.ntap_p[vdssat]
  echo "margin xeven.ntap_p $&margin"
  if margin < least
    let least = margin
  end
  let margin = v(sn) - v(xeven.tap_tail) - @n.xeven.ntap_n[vdssat]
  echo "margin xeven.ntap_n $&margin"
  if margin < least
    let least = margin
  end
  let margin = v(xeven.tap_tail) - @n.xeven.ntap_tail_a[vdssat]
  echo "margin xeven.ntap_tail_a $&margin"
  if margin < least
    let least = margin
  end
  let margin = v(vdd) - v(itap) - @n.xeven.nitap_b[vdssat]
  echo "margin xeven.nitap_b $&margin"
  if margin < least
    let least = margin
  end
  let margin = v(vdd) - v(tap_gate) - @n.xeven.nitap_copy_b[vdssat]
  echo "margin xeven.nitap_copy_b $&margin"
  if margin < least
    let least = margin
  end
  let margin = v(tap_gate) - @n.xeven.ntap_diode_a[vdssat]
  echo "margin xeven.ntap_diode_a $&margin"
  if margin < least
    let least = margin
  end
  let margin = v(on) - v(xodd.tail) - @n.xodd.nin_p[vdssat]
  echo "margin xodd.nin_p $&margin"
  if margin < least
    let least = margin
  end
  let margin = v(op) - v(xodd.tail) - @n.xodd.nin_n[vdssat]
  echo "margin xodd.nin_n $&margin"
  if margin < least
    let least = margin
  end
  let margin = v(xodd.tail) - @n.xodd.ntail[vdssat]
  echo "margin xodd.ntail $&margin"
  if margin < least
    let least = margin
  end
  let margin = v(op) - v(xodd.tap_tail) - @n.xodd.ntap_p[vdssat]
  echo "margin xodd.ntap_p $&margin"
  if margin < least
    let least = margin
  end
  let margin = v(on) - v(xodd.tap_tail) - @n.xodd.ntap_n[vdssat]
  echo "margin xodd.ntap_n $&margin"
  if margin < least
    let least = margin
  end
  let margin = v(xodd.tap_tail) - @n.xodd.ntap_tail_a[vdssat]
  echo "margin xodd.ntap_tail_a $&margin"
  if margin < least
    let least = margin
  end
  let margin = v(vdd) - v(oitap) - @n.xodd.nitap_b[vdssat]
  echo "margin xodd.nitap_b $&margin"
  if margin < least
    let least = margin
  end
  let margin = v(vdd) - v(odd_tap_gate) - @n.xodd.nitap_copy_b[vdssat]
  echo "margin xodd.nitap_copy_b $&margin"
  if margin < least
    let least = margin
  end
  let margin = v(odd_tap_gate) - @n.xodd.ntap_diode_a[vdssat]
  echo "margin xodd.ntap_diode_a $&margin"
  if margin < least
    let least = margin
  end
  let margin = v(xn) - v(xerr.tail) - @n.xerr.nin_p[vdssat]
  echo "margin xerr.nin_p $&margin"
  if margin < least
    let least = margin
  end
  let margin = v(xp) - v(xerr.tail) - @n.xerr.nin_n[vdssat]
  echo "margin xerr.nin_n $&margin"
  if margin < least
    let least = margin
  end
  let margin = v(xerr.tail) - @n.xerr.ntail[vdssat]
  echo "margin xerr.ntail $&margin"
  if margin < least
    let least = margin
  end
  let margin = v(xp) - v(xerr.tap_tail) - @n.xerr.ntap_p[vdssat]
  echo "margin xerr.ntap_p $&margin"
  if margin < least
    let least = margin
  end
  let margin = v(xn) - v(xerr.tap_tail) - @n.xerr.ntap_n[vdssat]
  echo "margin xerr.ntap_n $&margin"
  if margin < least
    let least = margin
  end
  let margin = v(xerr.tap_tail) - @n.xerr.ntap_tail_a[vdssat]
  echo "margin xerr.ntap_tail_a $&margin"
  if margin < least
    let least = margin
  end
  let margin = v(xp) - v(isink) - @n.xerr.ncas[vdssat]
  echo "margin xerr.ncas $&margin"
  if margin < least
    let least = margin
  end
  let margin = v(vdd) - v(xn) - @n.xerr.nsource[vdssat]
  echo "margin xerr.nsource $&margin"
  if margin < least
    let least = margin
  end
end
echo "tap_states_reached = $&reached"
if reached > 0
  let least_mv = 1e3*least
  echo "headroom_least_mv = $&least_mv"
end
.endc
.end
