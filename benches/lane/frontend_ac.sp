front-end responses in place, every ctle code
* run in a lane bench folder (build/lane/tt), which holds every include: ngspice -b ../../../benches/lane/frontend_ac.sp
.include header.spice
.include cells.spice
.include static.spice
.include channel.spice

* supply, bias current, idle low
vdd vdd 0 {vdd}
iref vdd iref 2e-05
vidle idle 0 0

* transmitter source, 50 ohm and pad capacitance a side, through the channel
vsp src_p 0 dc 0.35 ac 0.5
vsn src_n 0 dc 0.35 ac -0.5
rsp src_p tx_p 50
rsn src_n tx_n 50
ctp tx_p 0 1.5e-13
ctn tx_n 0 1.5e-13
xch tx_p tx_n pad_p pad_n 0 channel

* a lone operating point converges under source stepping in half the time of gmin stepping,
* which an idle dummy load of the clock buffer slows with singular steps
.options gminsteps=0 noopiter

* ck6_p low and ck6_n high as at one instant of the lane: even slicer precharged, odd deciding
vck6p ck6_p_src 0 0
vck6n ck6_n_src 0 {vdd}
vck1g5 ck1g5_src 0 0
rck6p ck6_p_src ck6_p 100
rck6n ck6_n_src ck6_n 100
rck1g5 ck1g5_src ck1g5 100

* ctle code 8 for the pulse and term sweeps, tap and threshold 0
vc3 c3 0 dc {1*vdd}
vc2 c2 0 dc {0*vdd}
vc1 c1 0 dc {0*vdd}
vc0 c0 0 dc {0*vdd}
vt5 t5 0 dc {0*vdd}
vt4 t4 0 dc {0*vdd}
vt3 t3 0 dc {0*vdd}
vt2 t2 0 dc {0*vdd}
vt1 t1 0 dc {0*vdd}
vt0 t0 0 dc {0*vdd}
vh5 h5 0 dc {0*vdd}
vh4 h4 0 dc {0*vdd}
vh3 h3 0 dc {0*vdd}
vh2 h2 0 dc {0*vdd}
vh1 h1 0 dc {0*vdd}
vh0 h0 0 dc {0*vdd}

* lane without deserialisers, their outputs grounded
xlane pad_p pad_n ck6_p ck6_n ck1g5 iref idle c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 h5 h4 h3 h2 h1 h0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 lane_static

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
let supply = @vdd[dc]

* channel and summer on a uniform grid for the pulse response
ac lin 1201 0 6e+10
let pad = v(pad_p)-v(pad_n)
let summer = v(xlane.sep)-v(xlane.sen)
wrdata pulse_sweep.txt pad summer

* term high pass
ac dec 40 10k 1g
let pad = v(pad_p)-v(pad_n)
let ctle_in = v(xlane.inp)-v(xlane.inn)
wrdata term_sweep.txt pad ctle_in

* ctle and summer at every code
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let code = $c
  let level = supply * (floor(code / 8) % 2)
  alter vc3 dc = $&level
  let level = supply * (floor(code / 4) % 2)
  alter vc2 dc = $&level
  let level = supply * (floor(code / 2) % 2)
  alter vc1 dc = $&level
  let level = supply * (code % 2)
  alter vc0 dc = $&level
  ac dec 20 10meg 100g
  let ctle_in = v(xlane.inp)-v(xlane.inn)
  * the ctle is read at the even summer's pins, so its fit holds the route to the summers
  let ctle_out = v(xlane.cp_e)-v(xlane.cn_e)
  let summer = v(xlane.sep)-v(xlane.sen)
  wrdata ctle_sweep{$c}.txt ctle_in ctle_out summer
end
.endc
.end
