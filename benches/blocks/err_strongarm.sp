error slicer threshold
.include header.spice
.include cells.spice

.param vcm=0.5 per=166.67p ncyc=100
.param step0=0.2m start0=-10m
.param step32=1.2m start32=30m
.param step63=1.2m start63=100m

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 50p 10p 10p {per/2-10p} {per})

* one input step per clock, changed while clk is low
bd0 d0 0 v={start0+step0*floor((time+per/2-70p)/per)}
bd32 d32 0 v={start32+step32*floor((time+per/2-70p)/per)}
bd63 d63 0 v={start63+step63*floor((time+per/2-70p)/per)}
bp0 inp0 0 v={vcm+v(d0)/2}
bn0 inn0 0 v={vcm-v(d0)/2}
bp32 inp32 0 v={vcm+v(d32)/2}
bn32 inn32 0 v={vcm-v(d32)/2}
bp63 inp63 0 v={vcm+v(d63)/2}
bn63 inn63 0 v={vcm-v(d63)/2}

* dac stand-in: code times 0.8 uA sunk from ith
i0 ith0 0 0
i32 ith32 0 {32*0.8u}
i63 ith63 0 {63*0.8u}

x0 inp0 inn0 clk ith0 outp0 outn0 vdd 0 err_strongarm
x32 inp32 inn32 clk ith32 outp32 outn32 vdd 0 err_strongarm
x63 inp63 inn63 clk ith63 outp63 outn63 vdd 0 err_strongarm
xs0 outn0 outp0 q0 qb0 vdd 0 srlatch
xs32 outn32 outp32 q32 qb32 vdd 0 srlatch
xs63 outn63 outp63 q63 qb63 vdd 0 srlatch

.csparam vsupply={vdd}
.csparam pstep0={step0}
.csparam pstep32={step32}
.csparam pstep63={step63}
.csparam pstart0={start0}
.csparam pstart32={start32}
.csparam pstart63={start63}
.csparam ncycles={ncyc}

.control
tran 0.5p 16.75n 0 1p

* the input ramps up, so the share of zeros gives the level where decisions turn to one
meas tran f0 avg v(q0) from=80p to=16.747n
meas tran f32 avg v(q32) from=80p to=16.747n
meas tran f63 avg v(q63) from=80p to=16.747n
let zeros0 = ncycles*(1 - f0/vsupply)
let zeros32 = ncycles*(1 - f32/vsupply)
let zeros63 = ncycles*(1 - f63/vsupply)
let h_code0_mv = 1e3*(pstart0 + pstep0*(zeros0 - 0.5))
let h_code32_mv = 1e3*(pstart32 + pstep32*(zeros32 - 0.5))
let h_code63_mv = 1e3*(pstart63 + pstep63*(zeros63 - 0.5))
echo h_code0_mv = $&h_code0_mv
echo h_code32_mv = $&h_code32_mv
echo h_code63_mv = $&h_code63_mv
echo zeros_code0 = $&zeros0
echo zeros_code32 = $&zeros32
echo zeros_code63 = $&zeros63
meas tran ith63_v avg v(ith63) from=80p to=16.747n
echo ith_code63_v = $&ith63_v
.endc
.end
