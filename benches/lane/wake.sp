bias wake from idle
* run in a lane bench folder (build/lane/tt), which holds every include: ngspice -b ../../../benches/lane/wake.sp
.include header.spice
.include cells.spice
.include static.spice

* supply and bias current
vdd vdd 0 {vdd}
iref vdd iref 2e-05

* transmitter source straight onto the pads
vsp src_p 0 dc 0.35 ac 0.5
vsn src_n 0 dc 0.35 ac -0.5
rsp src_p pad_p 50
rsn src_n pad_n 50

* bench clocks held static
vck6p ck6_p_src 0 0
vck6n ck6_n_src 0 {vdd}
vck1g5 ck1g5_src 0 0
rck6p ck6_p_src ck6_p 100
rck6n ck6_n_src ck6_n 100
rck1g5 ck1g5_src ck1g5 100

* idle pin, set and released, and the transient (wake_run.spice, written by tekpeak.characterise)
.include wake_run.spice

* ctle code 8, tap code 32, threshold 0
vc3 c3 0 dc {1*vdd}
vc2 c2 0 dc {0*vdd}
vc1 c1 0 dc {0*vdd}
vc0 c0 0 dc {0*vdd}
vt5 t5 0 dc {1*vdd}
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

* idle gates the clock buffer as well, whose switching at release would sit on the supply current
* that measures the tails, so the lane runs without it and the slicer clocks are held instead
xlane pad_p pad_n ck6_p ck6_n ck1g5 iref idle c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 h5 h4 h3 h2 h1 h0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 lane_unclocked
vckp xlane.ckp 0 0
vckn xlane.ckn 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
run
wrdata wake.txt i(vdd)
.endc
.end
