kickback of the error path on the even data slicer's trip point

* two copies of the lane without deserialisers, copy a whole (lane_static) and copy b without its error
* path (lane_data_only), each on its own clock buffer, routes and pads. each copy's even data slicer is
* searched by bisection on a running clocked transient, every probe after a decision of each sign, and
* its trip is read at its own pins
.include ../build/spice/static.spice
.include ../build/spice/kickback.spice

vdd vdd 0 {vdd}
vidle idle 0 0
.csparam vsupply={vdd}

* bench clocks through 100 ohm with 15 ps edges into each copy's clock buffer, ck6_n the complement of ck6_p
vckp ckp_src 0 pulse(0 {vdd} 50p 15p 15p 68.33p 166.67p)
vckn ckn_src 0 pulse({vdd} 0 50p 15p 15p 68.33p 166.67p)
rckp_a ckp_src ck6p_a 100
rckn_a ckn_src ck6n_a 100
rckp_b ckp_src ck6p_b 100
rckn_b ckn_src ck6n_b 100
vck1g5 ck1g5 0 {vdd}

* ctle code 0, tap code 0, so that the odd latch leaves the trip alone, and the error code on node code
vc c 0 0
vt t 0 0
vcode code 0 0.25
bh5 h5 0 v={vdd*(floor(v(code)/32) - 2*floor(v(code)/64))}
bh4 h4 0 v={vdd*(floor(v(code)/16) - 2*floor(v(code)/32))}
bh3 h3 0 v={vdd*(floor(v(code)/8) - 2*floor(v(code)/16))}
bh2 h2 0 v={vdd*(floor(v(code)/4) - 2*floor(v(code)/8))}
bh1 h1 0 v={vdd*(floor(v(code)/2) - 2*floor(v(code)/4))}
bh0 h0 0 v={vdd*(floor(v(code)/1) - 2*floor(v(code)/2))}

* pads behind 50 ohm; each level holds one ckp period and changes 120 ps after the bench clock's rising
* crossing, which is 64 to 88 ps after the slicer pins' ckp crossing at every corner, so every probe is
* held for more than a unit interval before it is decided. the masks are tanh edges of 20 ps (10 to 90 %),
* which put no breakpoints in the run
bprior mask_prior 0 v={(time>94.17p)*0.5*(tanh((time-177.5p-333.33p*floor((time-94.17p)/333.33p))/9.1e-12)-tanh((time-344.17p-333.33p*floor((time-94.17p)/333.33p))/9.1e-12))}
bprobe mask_probe 0 v={(time>260.83p)*0.5*(tanh((time-344.17p-333.33p*floor((time-260.83p)/333.33p))/9.1e-12)-tanh((time-510.83p-333.33p*floor((time-260.83p)/333.33p))/9.1e-12))}
vprior_a prior_a 0 0
vprobe_a probe_a 0 0
vprior_b prior_b 0 0
vprobe_b probe_b 0 0
bpa_p pa_src_p 0 v={vdd/2 + (v(mask_prior)*v(prior_a) + v(mask_probe)*v(probe_a))/2}
bpa_n pa_src_n 0 v={vdd/2 - (v(mask_prior)*v(prior_a) + v(mask_probe)*v(probe_a))/2}
bpb_p pb_src_p 0 v={vdd/2 + (v(mask_prior)*v(prior_b) + v(mask_probe)*v(probe_b))/2}
bpb_n pb_src_n 0 v={vdd/2 - (v(mask_prior)*v(prior_b) + v(mask_probe)*v(probe_b))/2}
rpa_p pa_src_p pa_p 50
rpa_n pa_src_n pa_n 50
rpb_p pb_src_p pb_p 50
rpb_n pb_src_n pb_n 50

iref_a vdd iref_a 20u
iref_b vdd iref_b 20u
xa pa_p pa_n ck6p_a ck6n_a ck1g5 iref_a idle c c c c t t t t t t h5 h4 h3 h2 h1 h0
+ 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 lane_static
xb pb_p pb_n ck6p_b ck6n_b ck1g5 iref_b idle c c c c t t t t t t h5 h4 h3 h2 h1 h0
+ 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 lane_data_only

.options klu reltol=5e-3

.control
save v(xa.xeven.sp_s) v(xa.xeven.sn_s) v(xb.xeven.sp_s) v(xb.xeven.sn_s) v(xa.qe) v(xb.qe) v(xa.ckp_e)
let half = vsupply/2
let worst = 0
let failed = 0
let period = 166.67e-12
let started = 0
* search index i = 2*copy + side: copy a 0, b 1; side 0 after a 1, side 1 after a 0. the three codes run in
* one transient, each code set while the run is stopped: a fresh operating point of the two copies at code
* 32 and ss_hot failed gmin and source stepping
foreach code 0 32 63
  let code_level = $code + 0.25
  alter vcode dc = $&code_level
  * brackets of +-60 mV of pad source level hold trips that a memory of 15 mV at the pins moves
  let lok = vector(4) * 0
  let hik = vector(4) * 0
  let sn = vector(4) * 0
  let sp = vector(4) * 0
  let sy = vector(4) * 0
  let spp = vector(4) * 0
  let spy = vector(4) * 0
  let lo = vector(4) * 0 - 0.06
  let hi = vector(4) * 0 + 0.06
  alter vprior_a dc = 0.6
  alter vprior_b dc = 0.6
  alter vprobe_a dc = 0
  alter vprobe_b dc = 0
  if started < 0.5
    * the second ckp crossing at copy a's slicer pins times every read; slot 0, its prior, is a warm-up
    let tnext = 300e-12
    stop when time > $&tnext
    tran 4p 30n 0 4p
    meas tran tedge when v(xa.ckp_e)=half rise=2
    let edge = tedge
    let started = 1
  else
    * 13 ckp periods for the threshold DAC and the error summer to settle on the new code; with the 45 slots
    * of a code that is an even count, so slot 0 stays on a prior's mask
    let edge = edge + 13 * period
  end
  let pad_a = 0
  let pad_b = 0
  let y_a = 0
  let y_b = 0
  let slot = 0
  * slots: even ones priors (+ in even pairs, - in odd pairs), odd ones probes; 22 pairs, the first a warm-up
  while slot < 45
    let tnext = edge - 1e-12
    delete all
    stop when time > $&tnext
    resume
    let n = length(time) - 1
    let f = (tnext - time[n-1]) / (time[n] - time[n-1])
    let ya_now = v(xa.xeven.sp_s)[n-1] - v(xa.xeven.sn_s)[n-1] + f * (v(xa.xeven.sp_s)[n] - v(xa.xeven.sn_s)[n] - v(xa.xeven.sp_s)[n-1] + v(xa.xeven.sn_s)[n-1])
    let yb_now = v(xb.xeven.sp_s)[n-1] - v(xb.xeven.sn_s)[n-1] + f * (v(xb.xeven.sp_s)[n] - v(xb.xeven.sn_s)[n] - v(xb.xeven.sp_s)[n-1] + v(xb.xeven.sn_s)[n-1])
    let d_a = v(xa.qe)[n] gt half
    let d_b = v(xb.qe)[n] gt half
    let pair = floor((slot - 1) / 2)
    let side = pair - 2 * floor(pair / 2)
    * the slot before this edge: a prior must take its sign, a probe moves its search
    if slot > 0
      let kind = slot - 1 - 2 * floor((slot - 1) / 2)
      if kind < 0.5
        if side < 0.5
          if d_a < 0.5
            let failed = 1
          end
          if d_b < 0.5
            let failed = 1
          end
        else
          if d_a > 0.5
            let failed = 1
          end
          if d_b > 0.5
            let failed = 1
          end
        end
      end
      if kind > 0.5
        if pair > 0.5
          let ia = side
          let ib = 2 + side
          let sn[ia] = sn[ia] + 1
          let sp[ia] = sp[ia] + pad_a
          let sy[ia] = sy[ia] + y_a
          let spp[ia] = spp[ia] + pad_a * pad_a
          let spy[ia] = spy[ia] + pad_a * y_a
          let sn[ib] = sn[ib] + 1
          let sp[ib] = sp[ib] + pad_b
          let sy[ib] = sy[ib] + y_b
          let spp[ib] = spp[ib] + pad_b * pad_b
          let spy[ib] = spy[ib] + pad_b * y_b
          if d_a > 0.5
            let hi[ia] = pad_a
            let hik[ia] = 1
          else
            let lo[ia] = pad_a
            let lok[ia] = 1
          end
          if d_b > 0.5
            let hi[ib] = pad_b
            let hik[ib] = 1
          else
            let lo[ib] = pad_b
            let lok[ib] = 1
          end
        end
      end
    end
    let y_a = ya_now
    let y_b = yb_now
    * the next slot's level, set while its mask is low
    let next = slot + 1
    let pair = floor(next / 2)
    let side = pair - 2 * floor(pair / 2)
    if next - 2 * pair < 0.5
      if side < 0.5
        alter vprior_a dc = 0.6
        alter vprior_b dc = 0.6
      else
        alter vprior_a dc = -0.6
        alter vprior_b dc = -0.6
      end
    else
      let ia = side
      let ib = 2 + side
      let pad_a = (lo[ia] + hi[ia]) / 2
      let pad_b = (lo[ib] + hi[ib]) / 2
      alter vprobe_a dc = $&pad_a
      alter vprobe_b dc = $&pad_b
    end
    let edge = edge + period
    let slot = slot + 1
  end
  * each search's trip read at its pins off a line fitted to its probes' levels against their pad levels
  let trip = vector(4)
  let i = 0
  while i < 4
    if lok[i] < 0.5
      let failed = 1
    end
    if hik[i] < 0.5
      let failed = 1
    end
    let slope = (sn[i] * spy[i] - sp[i] * sy[i]) / (sn[i] * spp[i] - sp[i] * sp[i])
    let cross = (sy[i] - slope * sp[i]) / sn[i]
    let trip[i] = cross + slope * (lo[i] + hi[i]) / 2
    let i = i + 1
  end
  let with = 1e3 * (trip[0] + trip[1]) / 2
  let without = 1e3 * (trip[2] + trip[3]) / 2
  let memory = 1e3 * (trip[1] - trip[0]) / 2
  let shift = with - without
  echo "trip_with_code{$code}_mv = $&with"
  echo "trip_without_code{$code}_mv = $&without"
  echo "hysteresis_with_code{$code}_mv = $&memory"
  echo "kickback_code{$code}_mv = $&shift"
  if abs(shift) > worst
    let worst = abs(shift)
  end
end
* a bracket that held no trip point or a prior decided against its sign leaves the figure unprinted
if failed > 0
  echo "kickback search failed"
else
  echo "kickback_shift_mv = $&worst"
end
.endc
.end
