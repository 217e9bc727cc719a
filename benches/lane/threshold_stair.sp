error threshold at one code, every probe after a decision of each sign
* run in a lane bench folder (build/lane/tt), which holds every include: ngspice -b ../../../benches/lane/threshold_stair.sp
.include header.spice
.include cells.spice
.include static.spice

* supply, bias current, idle low
vdd vdd 0 {vdd}
iref vdd iref 2e-05
vidle idle 0 0

* the lane without deserialisers: term, bias, ctle, the three summers and slicers, clock buffer and routes
xlane pad_p pad_n ck6_p ck6_n ck1g5 iref idle c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 h5 h4 h3 h2 h1 h0
+ 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 lane_static

* bench clocks through 100 ohm into the clock buffer (stair_clocks.spice, from tekpeak.threshold)
.include stair_clocks.spice
vck1g5 ck1g5_src 0 {vdd}
rck1g5 ck1g5_src ck1g5 100

* ctle and tap codes (threshold_codes.spice)
.include threshold_codes.spice

* far end behind 50 ohm, one level a unit interval from the slot masks (stair_pads.spice)
.include stair_pads.spice

* injection into the term's bias resistors that holds the even summer at the code's dc threshold, the
* threshold code and the control block (stair_run.spice)
.include stair_run.spice

.options klu reltol=5e-3
.end
