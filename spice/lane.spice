* receive lane: termination, ctle, even and odd paths, error path, clock buffers, bias

.subckt lane pad_p pad_n ck6_p ck6_n ck1g5 iref idle
+ c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 h5 h4 h3 h2 h1 h0
+ e3 e2 e1 e0 o3 o2 o1 o0 x3 x2 x1 x0 vdd vss croute=0.2f
Xterm pad_p pad_n inp inn vcm vss term
Xbias iref idle vcm vb_ctle vb_sum vb_dac vdd vss bias
Xctle inp inn cp cn c3 c2 c1 c0 vb_ctle vdd vss ctle
Xclk ck6_p ck6_n idle ckp ckn vdd vss clkbuf

* even path decides on ckp, its tap from the odd latch
Xeven cp cn qo qbo ckp ck1g5 t5 t4 t3 t2 t1 t0 sep sen qe qbe e3 e2 e1 e0 tap_gate vb_sum vb_dac vdd vss rx_path croute={croute}

* odd path decides on ckn, its tap from the even latch
Xodd cp cn qe qbe ckn ck1g5 t5 t4 t3 t2 t1 t0 sop son qo qbo o3 o2 o1 o0 tap_gate_odd vb_sum vb_dac vdd vss rx_path croute={croute}

* error path: a copy of the even summer less h, with the even summer's tap current, decided on ckp
Xxsum cp cn qo qbo xsp xsn tap_gate isink vb_source vb_sum vdd vss err_summer
Xxdec h5 h4 h3 th7 th6 th5 th4 th3 th2 th1 vdd vss err_dec
Xxdac th7 th6 th5 th4 th3 th2 th1 h2 h1 h0 vb_dac isink vb_source vdd vss err_dac
Xxsa xsp xsn ckp xap xan vdd vss strongarm
Xxsr xan xap qx qbx vdd vss srlatch
Xxdes qx ckp ck1g5 x3 x2 x1 x0 vdd vss deser4

* routes, lengths from the floorplan sketch
Cinp inp vss {15*croute*cscale}
Cinn inn vss {15*croute*cscale}
Ccp cp vss {35*croute*cscale}
Ccn cn vss {35*croute*cscale}
Cckp ckp vss {40*croute*cscale}
Cckn ckn vss {30*croute*cscale}
Cqo qo vss {10*croute*cscale}
Cqbo qbo vss {10*croute*cscale}
Ctap_gate tap_gate vss {10*croute*cscale}
Cxsp xsp vss {6*croute*cscale}
Cxsn xsn vss {6*croute*cscale}
Cxap xap vss {3*croute*cscale}
Cxan xan vss {3*croute*cscale}
Cisink isink vss {5*croute*cscale}
Cvb_source vb_source vss {5*croute*cscale}
Cqx qx vss {10*croute*cscale}
Cvcm vcm vss {30*croute*cscale}
Cvbc vb_ctle vss {20*croute*cscale}
Cvbs vb_sum vss {30*croute*cscale}
Cvbd vb_dac vss {40*croute*cscale}
.ends
