error threshold of every code from dc operating points
* run in a lane bench folder (build/lane/tt), which holds every include: ngspice -b ../../../benches/lane/threshold_dc.sp
.include header.spice
.include cells.spice

* supply, bias current, idle low
vdd vdd 0 {vdd}
iref vdd iref 2e-05
vidle idle 0 0

* term, bias and ctle drive the even, odd and error summers, each with its slicer
xbias iref idle vcm vb_ctle vb_sum vb_dac vdd 0 bias
xterm pad_p pad_n inp inn vcm 0 term
xctle inp inn cp cn c3 c2 c1 c0 vb_ctle vdd 0 ctle
xeven cp cn tapp tapn sp sn itap vb_sum tap_gate vdd 0 summer
xeven_dac t5 t4 t3 t2 t1 t0 vb_dac itap vdd 0 dac6
xeven_sa sp sn 0 ap an vdd 0 strongarm
xeven_sr an ap q qb vdd 0 srlatch
xodd cp cn tapn tapp op on oitap vb_sum odd_tap_gate vdd 0 summer
xodd_dac t5 t4 t3 t2 t1 t0 vb_dac oitap vdd 0 dac6
xodd_sa op on 0 oap oan vdd 0 strongarm
xodd_sr oan oap oq oqb vdd 0 srlatch
xerr cp cn tapp tapn xp xn tap_gate isink vb_source vb_sum vdd 0 err_summer
xerr_dec h5 h4 h3 th7 th6 th5 th4 th3 th2 th1 vdd 0 err_dec
xerr_dac th7 th6 th5 th4 th3 th2 th1 h2 h1 h0 vb_dac isink vb_source vdd 0 err_dac
xerr_sa xp xn 0 xap xan vdd 0 strongarm
xerr_sr xan xap xq xqb vdd 0 srlatch

* tap gates hold one latch state, which moves the even and error summers alike
vtapp tapp 0 {vdd}
vtapn tapn 0 0

* ctle and tap codes (threshold_codes.spice, from tekpeak.threshold)
.include threshold_codes.spice

* far end at rest behind 50 ohm and the pad capacitance
vpad_p pad_src_p 0 0.35
vpad_n pad_src_n 0 0.35
rpad_p pad_src_p pad_p 50
rpad_n pad_src_n pad_n 50
cpad_p pad_src_p 0 150f
cpad_n pad_src_n 0 150f

* differential input from a current through the term's two 160 kohm bias resistors
iinject inn inp dc 0

* threshold code swept
vcode code 0 0
bh0 h0 0 v={vdd*(floor(v(code)/1) - 2*floor(v(code)/2))}
bh1 h1 0 v={vdd*(floor(v(code)/2) - 2*floor(v(code)/4))}
bh2 h2 0 v={vdd*(floor(v(code)/4) - 2*floor(v(code)/8))}
bh3 h3 0 v={vdd*(floor(v(code)/8) - 2*floor(v(code)/16))}
bh4 h4 0 v={vdd*(floor(v(code)/16) - 2*floor(v(code)/32))}
bh5 h5 0 v={vdd*(floor(v(code)/32) - 2*floor(v(code)/64))}

* trip where the error summer's outputs cross, for -30 to 450 mV at the input in 10 mV steps
.control
set wr_singlescale
set wr_vecnames
option numdgt=8 itl2=300
dc iinject -9.375000e-08 1.421875e-06 3.125000e-08 vcode 0.25 63.25 1
wrdata threshold_dc.txt v(sp,sn) v(xp,xn)
.endc
.end
