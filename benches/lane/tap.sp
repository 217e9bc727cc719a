first tap loop and clock insertion delay in the lane
* run in a lane bench folder (build/lane/tt), which holds every include: ngspice -b ../../../benches/lane/tap.sp
.include header.spice
.include cells.spice
.include routes.spice
.include rx_path.spice
.include lane.spice
.include channel.spice

* supply, bias current, idle low
vdd vdd 0 {vdd}
iref vdd iref 2e-05
vidle idle 0 0

* transmitter sending 0110 from 50 ps on (tap_source.spice, written by tekpeak.characterise)
.include tap_source.spice
xch tx_p tx_n pad_p pad_n 0 channel

* ck1g5 held high so that the deserialisers' output flops keep still
vck1g5 ck1g5_src 0 {vdd}
rck1g5 ck1g5_src ck1g5 100

* bench clocks at the tap phase through 100 ohm (tap_clocks.spice, written by tekpeak.characterise)
.include tap_clocks.spice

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

* the whole lane, so that the deserialisers' shift registers, clock and data pins load the latches
* and clock buffers as in operation
xlane pad_p pad_n ck6_p ck6_n ck1g5 iref idle c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 h5 h4 h3 h2 h1 h0 e3 e2 e1 e0 o3 o2 o1 o0 x3 x2 x1 x0 vdd 0 lane

.options klu reltol=5e-3

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 2p 1700p 0 2p
wrdata timing_tap.txt v(ck6_p) v(ck6_n) v(xlane.ckp) v(xlane.ckn) v(xlane.qo) v(xlane.qe) v(xlane.sep) v(xlane.sen)
.endc
.end
