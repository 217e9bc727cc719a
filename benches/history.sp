strongarm memory of the data and error slicers on the lane's clock, after decisions of either sign
* run in a folder that tekpeak.history prepares, which holds every include
.include header.spice
.include cells.spice
.include static.spice

* supply, bias current, idle low, ck1g5 held (the lane without deserialisers does not use it)
vdd vdd 0 {vdd}
iref vdd iref 2e-05
vidle idle 0 0
vck1g5 ck1g5 0 0

* bench clocks through 100 ohm into the lane's clock buffer (history_clocks.spice)
.include history_clocks.spice

* held levels at the transmitter's source behind 50 ohm and the pad capacitance, the transient
* and the output name (history_run.spice)
.include history_run.spice

* ctle code 0, tap code 0 and the error threshold code (history_codes.spice)
.include history_codes.spice

xlane pad_p pad_n ck6_p ck6_n ck1g5 iref idle c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 h5 h4 h3 h2 h1 h0
+ 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 lane_static

.options klu reltol=5e-3

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata {$output}.txt v(ck6_p) v(xlane.ckp_e) v(xlane.xeven.sp_s) v(xlane.xeven.sn_s) v(xlane.qe) v(xlane.ckp_x) v(xlane.xsp_s) v(xlane.xsn_s) v(xlane.qx) v(xlane.ckn_o)
.endc
.end
