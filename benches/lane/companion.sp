lane companion run, even data and error strongarms held in reset, even latch on the replayed decisions
* run in a lane bench folder (build/lane/tt), which holds every include: ngspice -b ../../../benches/lane/companion.sp
.include header.spice
.include cells.spice
.include static.spice
.include companion.spice
.include channel.spice

* supply and bias current
vdd vdd 0 {vdd}
iref vdd iref 2e-05

* idle pin, transmitter, transient and output name as in the lane run (lane_run.spice)
.include lane_run.spice
xch tx_p tx_n pad_p pad_n 0 channel

* bench clocks and codes of the lane run (lane_clocks.spice, lane_codes.spice)
.include lane_clocks.spice
.include lane_codes.spice

* the clock loads' inputs at the summer's common mode, and the lane run's even strongarm outputs
* (companion_drive.spice, from tekpeak.lane)
.include companion_drive.spice

xlane pad_p pad_n ck6_p ck6_n ck1g5 iref idle c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 h5 h4 h3 h2 h1 h0 0 0 0 0 0 0 0 0 0 0 0 0
+ quiet ap_src an_src vdd 0 lane_companion

* the lane run's solver settings (lane_solver.spice), so that the two runs differ only in the held
* strongarms
.include lane_solver.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata {$output}.txt v(xlane.ckp) v(xlane.ckn) v(xlane.ckp_e) v(xlane.ckp_x) v(xlane.sep) v(xlane.sen) v(xlane.sop) v(xlane.son) v(xlane.xsp_s) v(xlane.xsn_s) v(xlane.qe) v(xlane.qo)
.endc
.end
