tap weights and summer offset in place
* run in a lane bench folder (build/lane/tt), which holds every include: ngspice -b ../../../benches/lane/frontend_dc.sp
.include header.spice
.include cells.spice
.include static.spice

* supply, bias current, idle low
vdd vdd 0 {vdd}
iref vdd iref 2e-05
vidle idle 0 0

* transmitter source straight onto the pads, where only dc and supply current matter
vsp src_p 0 dc 0.35 ac 0.5
vsn src_n 0 dc 0.35 ac -0.5
rsp src_p pad_p 50
rsn src_n pad_n 50

* ck6_p low and ck6_n high as at one instant of the lane: even slicer precharged, odd deciding
vck6p ck6_p_src 0 0
vck6n ck6_n_src 0 {vdd}
vck1g5 ck1g5_src 0 0
rck6p ck6_p_src ck6_p 100
rck6n ck6_n_src ck6_n 100
rck1g5 ck1g5_src ck1g5 100

* ctle code 0, tap code swept, threshold 0; between whole codes every changing tap bit ramps
* linearly, so the sweep walks from one code's solution to the next where a jumping dac would
* leave newton without a start
vc3 c3 0 dc {0*vdd}
vc2 c2 0 dc {0*vdd}
vc1 c1 0 dc {0*vdd}
vc0 c0 0 dc {0*vdd}
vcode code 0 0
bt0 t0 0 v={vdd}*((floor((floor(v(code)+1e-6))/1)-2*floor((floor(v(code)+1e-6))/2))+((floor((floor(v(code)+1e-6)+1)/1)-2*floor((floor(v(code)+1e-6)+1)/2))-(floor((floor(v(code)+1e-6))/1)-2*floor((floor(v(code)+1e-6))/2)))*(v(code)-floor(v(code)+1e-6)))
bt1 t1 0 v={vdd}*((floor((floor(v(code)+1e-6))/2)-2*floor((floor(v(code)+1e-6))/4))+((floor((floor(v(code)+1e-6)+1)/2)-2*floor((floor(v(code)+1e-6)+1)/4))-(floor((floor(v(code)+1e-6))/2)-2*floor((floor(v(code)+1e-6))/4)))*(v(code)-floor(v(code)+1e-6)))
bt2 t2 0 v={vdd}*((floor((floor(v(code)+1e-6))/4)-2*floor((floor(v(code)+1e-6))/8))+((floor((floor(v(code)+1e-6)+1)/4)-2*floor((floor(v(code)+1e-6)+1)/8))-(floor((floor(v(code)+1e-6))/4)-2*floor((floor(v(code)+1e-6))/8)))*(v(code)-floor(v(code)+1e-6)))
bt3 t3 0 v={vdd}*((floor((floor(v(code)+1e-6))/8)-2*floor((floor(v(code)+1e-6))/16))+((floor((floor(v(code)+1e-6)+1)/8)-2*floor((floor(v(code)+1e-6)+1)/16))-(floor((floor(v(code)+1e-6))/8)-2*floor((floor(v(code)+1e-6))/16)))*(v(code)-floor(v(code)+1e-6)))
bt4 t4 0 v={vdd}*((floor((floor(v(code)+1e-6))/16)-2*floor((floor(v(code)+1e-6))/32))+((floor((floor(v(code)+1e-6)+1)/16)-2*floor((floor(v(code)+1e-6)+1)/32))-(floor((floor(v(code)+1e-6))/16)-2*floor((floor(v(code)+1e-6))/32)))*(v(code)-floor(v(code)+1e-6)))
bt5 t5 0 v={vdd}*((floor((floor(v(code)+1e-6))/32)-2*floor((floor(v(code)+1e-6))/64))+((floor((floor(v(code)+1e-6)+1)/32)-2*floor((floor(v(code)+1e-6)+1)/64))-(floor((floor(v(code)+1e-6))/32)-2*floor((floor(v(code)+1e-6))/64)))*(v(code)-floor(v(code)+1e-6)))
vh5 h5 0 dc {0*vdd}
vh4 h4 0 dc {0*vdd}
vh3 h3 0 dc {0*vdd}
vh2 h2 0 dc {0*vdd}
vh1 h1 0 dc {0*vdd}
vh0 h0 0 dc {0*vdd}

xlane pad_p pad_n ck6_p ck6_n ck1g5 iref idle c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 h5 h4 h3 h2 h1 h0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 lane_static

* a held latch has a metastable dc solution, so each latch is set or reset through its own input,
* pulled down as a strongarm decision pulls it; the summers see only the latch outputs
rdecide_odd xlane.xodd.an 0 1k
rdecide_even xlane.xeven.ap 0 1k
rdecide_error xlane.xan 0 1k

* even summer's tap from the set odd latch, odd summer's from the reset even latch,
* so the two summers, alike at dc, give the tap weight between them
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
dc vcode 0 63 0.25
let high = v(xlane.sep)-v(xlane.sen)
let low = v(xlane.sop)-v(xlane.son)
let odd_latch = v(xlane.qo)
let even_latch = v(xlane.qe)
let common = (v(xlane.sep)+v(xlane.sen))/2
wrdata dc_codes.txt high low odd_latch even_latch common
.endc
.end
