* receive lane: termination, ctle, even and odd paths, error slicer, clock buffers, bias

.subckt lane pad_p pad_n ck6_p ck6_n ck1g5 iref idle
+ c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 h5 h4 h3 h2 h1 h0
+ e3 e2 e1 e0 o3 o2 o1 o0 x3 x2 x1 x0 vdd vss croute=0.2f
Xterm pad_p pad_n inp inn vcm vss term
Xbias iref idle vcm vb_ctle vb_sum vb_dac vdd vss bias
Xctle inp inn cp cn c3 c2 c1 c0 vb_ctle vdd vss ctle
Xclk ck6_p ck6_n idle ckp ckn vdd vss clkbuf

* even path decides on ckp, its tap from the odd latch
Xeven cp cn qo qbo ckp ck1g5 t5 t4 t3 t2 t1 t0 sep sen qe qbe e3 e2 e1 e0 vb_sum vb_dac vdd vss rx_path croute={croute}

* odd path decides on ckn, its tap from the even latch
Xodd cp cn qe qbe ckn ck1g5 t5 t4 t3 t2 t1 t0 sop son qo qbo o3 o2 o1 o0 vb_sum vb_dac vdd vss rx_path croute={croute}

* error slicer on the even summer
Xerr sep sen ckp ith xap xan vdd vss err_strongarm
Xhdac h5 h4 h3 h2 h1 h0 vb_dac ith vdd vss dac6
Xxsr xan xap qx qbx vdd vss srlatch
Xxdes qx ckp ck1g5 x3 x2 x1 x0 vdd vss deser4

* routes, lengths from the floorplan sketch
Cinp inp vss {15*croute*cscale}
Cinn inn vss {15*croute*cscale}
Ccp cp vss {25*croute*cscale}
Ccn cn vss {25*croute*cscale}
Cckp ckp vss {40*croute*cscale}
Cckn ckn vss {30*croute*cscale}
Cith ith vss {5*croute*cscale}
Cqx qx vss {10*croute*cscale}
Cvcm vcm vss {30*croute*cscale}
Cvbc vb_ctle vss {20*croute*cscale}
Cvbs vb_sum vss {30*croute*cscale}
Cvbd vb_dac vss {40*croute*cscale}
.ends
