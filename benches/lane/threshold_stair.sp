error threshold at one code from a clocked staircase
* run in a lane bench folder (build/lane/tt), which holds every include: ngspice -b ../../../benches/lane/threshold_stair.sp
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
xeven_sa sp sn ck ap an vdd 0 strongarm
xeven_sr an ap q qb vdd 0 srlatch
xodd cp cn tapn tapp op on oitap vb_sum odd_tap_gate vdd 0 summer
xodd_dac t5 t4 t3 t2 t1 t0 vb_dac oitap vdd 0 dac6
xodd_sa op on 0 oap oan vdd 0 strongarm
xodd_sr oan oap oq oqb vdd 0 srlatch
xerr cp cn tapp tapn xp xn tap_gate isink vb_source vb_sum vdd 0 err_summer
xerr_dec h5 h4 h3 th7 th6 th5 th4 th3 th2 th1 vdd 0 err_dec
xerr_dac th7 th6 th5 th4 th3 th2 th1 h2 h1 h0 vb_dac isink vb_source vdd 0 err_dac
xerr_sa xp xn ck xap xan vdd 0 strongarm
xerr_sr xan xap xq xqb vdd 0 srlatch

* tap gates hold one latch state, which moves the even and error summers alike
vtapp tapp 0 {vdd}
vtapn tapn 0 0

* ctle and tap codes (threshold_codes.spice, from tekpeak.threshold)
.include threshold_codes.spice

* far end behind 50 ohm and the pad capacitance, one step of the staircase each ckp period
* (stair_pads.spice, from tekpeak.threshold)
.include stair_pads.spice
rpad_p pad_src_p pad_p 50
rpad_n pad_src_n pad_n 50
cpad_p pad_src_p 0 150f
cpad_n pad_src_n 0 150f

* injection that holds the input at the code's dc threshold, the threshold code and the output name
* (stair_run.spice)
.include stair_run.spice

* ckp for the even and error slicers, first edge after two settling periods
vck ck_src 0 pulse(0 {vdd} 325.83p 15.00p 15.00p 68.33p 166.67p)
rck ck_src ck 100

.options klu reltol=5e-3
.tran 2p 8333.33p 0 2p

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata {$output}.txt v(ck) v(sp,sn) v(xq)
.endc
.end
