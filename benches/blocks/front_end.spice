* the lane top's front end for the block decks, without the deserialisers and clock buffers,
* which load none of its blocks

.subckt front_end pad_p pad_n ckp ckn iref idle c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 h5 h4 h3 h2 h1 h0
+ tape_p tape_n qe qbe qo qbo vdd vss croute=0.2f
Xterm pad_p pad_n inp inn vcm vss term
Xbias iref idle vcm vb_ctle vb_sum vb_dac vdd vss bias
Xctle inp inn cp cn c3 c2 c1 c0 vb_ctle vdd vss ctle

* even path, its tap from tape_p and tape_n
Xsum_e cp cn tape_p tape_n sep sen itap_e vb_sum tap_gate vdd vss summer
Xdac_e t5 t4 t3 t2 t1 t0 vb_dac itap_e vdd vss dac6
Xsa_e sep sen ckp ape ane vdd vss strongarm
Xsr_e ane ape qe qbe vdd vss srlatch

* odd path, its tap from the even latch
Xsum_o cp cn qe qbe sop son itap_o vb_sum tap_gate_odd vdd vss summer
Xdac_o t5 t4 t3 t2 t1 t0 vb_dac itap_o vdd vss dac6
Xsa_o sop son ckn apo ano vdd vss strongarm
Xsr_o ano apo qo qbo vdd vss srlatch

* error path: a copy of the even summer less h, with the even summer's tap current, decided on ckp
Xxsum cp cn tape_p tape_n xsp xsn tap_gate isink vb_source vb_sum vdd vss err_summer
Xxdec h5 h4 h3 th7 th6 th5 th4 th3 th2 th1 vdd vss err_dec
Xxdac th7 th6 th5 th4 th3 th2 th1 h2 h1 h0 vb_dac isink vb_source vdd vss err_dac
Xxsa xsp xsn ckp xap xan vdd vss strongarm
Xxsr xan xap qx qbx vdd vss srlatch

* routes
Cckp ckp vss {40*croute*cscale}
Cckn ckn vss {30*croute*cscale}
Cinp inp vss {15*croute*cscale}
Cinn inn vss {15*croute*cscale}
Ccp cp vss {35*croute*cscale}
Ccn cn vss {35*croute*cscale}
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
Citap_e itap_e vss {5*croute*cscale}
Csep sep vss {6*croute*cscale}
Csen sen vss {6*croute*cscale}
Cape ape vss {3*croute*cscale}
Cane ane vss {3*croute*cscale}
Cqe qe vss {12*croute*cscale}
Cqbe qbe vss {8*croute*cscale}
Citap_o itap_o vss {5*croute*cscale}
Csop sop vss {6*croute*cscale}
Cson son vss {6*croute*cscale}
Capo apo vss {3*croute*cscale}
Cano ano vss {3*croute*cscale}
Cqo qo vss {12*croute*cscale}
Cqbo qbo vss {8*croute*cscale}
Cqo_x qo vss {10*croute*cscale}
Cqbo_x qbo vss {10*croute*cscale}
.ends
