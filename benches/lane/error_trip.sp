error slicer trip in place, slow ramp at the trained codes
* run in a lane bench folder (build/lane/tt), which holds every include: ngspice -b ../../../benches/lane/error_trip.sp
.include header.spice
.include cells.spice
.include static.spice
.include companion.spice

* supply, bias current, idle low
vdd vdd 0 {vdd}
iref vdd iref 2e-05
vidle idle 0 0

* the lane without deserialisers, live or with the even data and error strongarms held, its latches
* starting at 1 as on the ramp (trip_lane.spice)
.include trip_lane.spice

* bench clocks through 100 ohm into the clock buffer (trip_clocks.spice)
.include trip_clocks.spice
vck1g5 ck1g5_src 0 {vdd}
rck1g5 ck1g5_src ck1g5 100

* trained codes, and the injection into the term's bias resistors that puts the error summer near its
* trip (trip_codes.spice)
.include trip_codes.spice

* far end behind 50 ohm on the ramp node
.include trip_pads.spice
bpad_p pad_src_p 0 v={vdd/2 + v(ramp)/2}
bpad_n pad_src_n 0 v={vdd/2 - v(ramp)/2}
rpad_p pad_src_p pad_p 50
rpad_n pad_src_n pad_n 50

* analysis and output (trip_run.spice)
.include trip_run.spice

* the lane run's solver and fixed 2 ps step, so that x reads as in the companion
.options klu reltol=5e-3
.end
