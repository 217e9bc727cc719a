transistor lane, prbs7 through the channel at the trained codes
* run in a lane bench folder (build/lane/tt), which holds every include: ngspice -b ../../../benches/lane/lane.sp
.include header.spice
.include cells.spice
.include routes.spice
.include rx_path.spice
.include lane.spice
.include channel.spice

* supply and bias current
vdd vdd 0 {vdd}
iref vdd iref 2e-05

* idle pin, transmitter, transient and output name of the run (lane_run.spice, from tekpeak.lane):
* the active run, or the lane held in idle from the start while the data and bench clocks run on
.include lane_run.spice
xch tx_p tx_n pad_p pad_n 0 channel

* bench clocks through 100 ohm at the trained phase (lane_clocks.spice) and the trained codes (lane_codes.spice)
.include lane_clocks.spice
.include lane_codes.spice

xlane pad_p pad_n ck6_p ck6_n ck1g5 iref idle c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 h5 h4 h3 h2 h1 h0 e3 e2 e1 e0 o3 o2 o1 o0 x3 x2 x1 x0 vdd 0 lane

* solver (lane_solver.spice): klu and a newton tolerance of 0.5 % matched the default settings to 0.06 mV
* on the summer outputs of a 5 ns ss_cold run at 32 % less cpu; where klu finds no operating point the
* run is repeated on the default sparse solver at the same tolerance. The run stays trapezoidal at a
* fixed 2 ps step (lane_run.spice): gear took as many newton iterations, and a step that the solver
* chooses moved the summer outputs by 1.8 mV rms or more, or stalled on iref
.include lane_solver.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata {$output}.txt i(vdd) v(ck6_p) v(ck6_n) v(ck1g5) v(xlane.ckp) v(xlane.ckn) v(xlane.sep) v(xlane.sen) v(xlane.sop) v(xlane.son) v(xlane.inp) v(xlane.inn) v(xlane.qe) v(xlane.qo) v(e3) v(e2) v(e1) v(e0) v(o3) v(o2) v(o1) v(o0) v(x3) v(x2) v(x1) v(x0) v(xlane.ckp_e) v(xlane.ckp_x) v(xlane.xsp_s) v(xlane.xsn_s) v(xlane.xeven.ap) v(xlane.xeven.an) v(xlane.qx)
.endc
.end
