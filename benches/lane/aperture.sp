strongarm aperture, one data edge a clock cycle
* run in a lane bench folder (build/lane/tt), which holds every include: ngspice -b ../../../benches/lane/aperture.sp
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}

* bench clocks through 100 ohm into the real clock buffer (aperture_clocks.spice, from tekpeak.characterise)
.include aperture_clocks.spice
rck6p ck6_p_src ck6_p 100
rck6n ck6_n_src ck6_n 100
xclk ck6_p ck6_n 0 ckp ckn vdd 0 clkbuf

* the lane's other clock loads: error slicer and two deserialiser inputs on ckp, odd slicer and one on ckn
xload_err quiet quiet ckp xap xan vdd 0 strongarm
xload_de ckp vdd 0 nde INVx1_ASAP7_75t_L
xload_dx ckp vdd 0 ndx INVx1_ASAP7_75t_L
xload_odd quiet quiet ckn oap oan vdd 0 strongarm
xload_do ckn vdd 0 ndo INVx1_ASAP7_75t_L

* load slicer inputs at the summer's common mode (aperture_common.spice)
.include aperture_common.spice

* clock, latch and input routes at the build's route unit
.include routes.spice
cckp ckp 0 {40*croute*cscale}
cckn ckn 0 {30*croute*cscale}

* slicer and its latch
xsa sp sn ckp ap an vdd 0 strongarm
xsr an ap q qb vdd 0 srlatch
cq q 0 {12*croute*cscale}
cqb qb 0 {8*croute*cscale}
csp sp 0 {6*croute*cscale}
csn sn 0 {6*croute*cscale}

* data edges of 120 mV and 25 ps through the summer's load resistance, the transient and the output
* name (aperture_data.spice)
.include aperture_data.spice
rsp drive_p sp {270*rscale}
rsn drive_n sn {270*rscale}

.options klu reltol=5e-3

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
run
wrdata {$output}.txt v(ckp) v(q) v(sp) v(sn)
.endc
.end
