ctle static transfer, every code
* run in a lane bench folder (build/lane/tt), which holds every include: ngspice -b ../../../benches/lane/frontend_compression.sp
.include header.spice
.include cells.spice
.include static.spice

* supply, bias current, idle low
vdd vdd 0 {vdd}
iref vdd iref 2e-05
vidle idle 0 0

* transmitter source straight onto the pads, where only dc and supply current matter
vsp src_p 0 dc 0.35 ac 0.5
vsn src_n 0 dc 0.35 ac -0.5
rsp src_p pad_p 50
rsn src_n pad_n 50

* ck6_p low and ck6_n high as at one instant of the lane: even slicer precharged, odd deciding
vck6p ck6_p_src 0 0
vck6n ck6_n_src 0 {vdd}
vck1g5 ck1g5_src 0 0
rck6p ck6_p_src ck6_p 100
rck6n ck6_n_src ck6_n 100
rck1g5 ck1g5_src ck1g5 100

* ctle code swept, tap and threshold 0
vcode code 0 0
bc0 c0 0 v={vdd}*((floor((floor(v(code)+1e-6))/1)-2*floor((floor(v(code)+1e-6))/2))+((floor((floor(v(code)+1e-6)+1)/1)-2*floor((floor(v(code)+1e-6)+1)/2))-(floor((floor(v(code)+1e-6))/1)-2*floor((floor(v(code)+1e-6))/2)))*(v(code)-floor(v(code)+1e-6)))
bc1 c1 0 v={vdd}*((floor((floor(v(code)+1e-6))/2)-2*floor((floor(v(code)+1e-6))/4))+((floor((floor(v(code)+1e-6)+1)/2)-2*floor((floor(v(code)+1e-6)+1)/4))-(floor((floor(v(code)+1e-6))/2)-2*floor((floor(v(code)+1e-6))/4)))*(v(code)-floor(v(code)+1e-6)))
bc2 c2 0 v={vdd}*((floor((floor(v(code)+1e-6))/4)-2*floor((floor(v(code)+1e-6))/8))+((floor((floor(v(code)+1e-6)+1)/4)-2*floor((floor(v(code)+1e-6)+1)/8))-(floor((floor(v(code)+1e-6))/4)-2*floor((floor(v(code)+1e-6))/8)))*(v(code)-floor(v(code)+1e-6)))
bc3 c3 0 v={vdd}*((floor((floor(v(code)+1e-6))/8)-2*floor((floor(v(code)+1e-6))/16))+((floor((floor(v(code)+1e-6)+1)/8)-2*floor((floor(v(code)+1e-6)+1)/16))-(floor((floor(v(code)+1e-6))/8)-2*floor((floor(v(code)+1e-6))/16)))*(v(code)-floor(v(code)+1e-6)))
vt5 t5 0 dc {0*vdd}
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

xlane pad_p pad_n ck6_p ck6_n ck1g5 iref idle c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 h5 h4 h3 h2 h1 h0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 lane_static

* ctle input driven at dc through the pad node's impedance, 50 ohm of term against 50 ohm of line,
* about the bias cell's common mode, which the control block sets
vmid mid 0 dc 0.5
vdrive drive_p mid dc 0
edrive mid drive_n drive_p mid 1
rdrive_p drive_p xlane.inp 25
rdrive_n drive_n xlane.inn 25

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
op
let common = v(xlane.vcm)
echo common = $&common
alter vmid dc = $&common
destroy all

* the sweep reaches a little past +-0.15 V so that the measured input covers it
dc vdrive -0.16 0.16 0.005 vcode 0 15 1
let x = v(xlane.inp)-v(xlane.inn)
let y = v(xlane.cp_e)-v(xlane.cn_e)

* the nested sweep's own scale restarts with every code
let point = vector(length(x))
setscale point
wrdata compression.txt x y
.endc
.end
