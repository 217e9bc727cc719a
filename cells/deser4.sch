v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=ck6}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=ck1g5}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=q3}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=q2}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=q1}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=q0}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vss}
T {local clocks} 0 -160 0 0 0.3 0.3 {}
C {kit/INVx1_ASAP7_75t_L.sym} 0 0 0 0 {name=xck1}
C {devices/lab_pin.sym} 0 60 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} 0 -60 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -60 -40 0 0 {name=l3 lab=ck6}
C {devices/lab_pin.sym} 60 -40 0 0 {name=l4 lab=cka}
T {x1: the 6-fin load clkbuf expects} -40 60 0 0 0.2 0.2 {}
C {kit/INVx1_ASAP7_75t_L.sym} 300 0 0 0 {name=xck2}
C {devices/lab_pin.sym} 300 60 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 300 -60 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 240 -40 0 0 {name=l7 lab=cka}
C {devices/lab_pin.sym} 360 -40 0 0 {name=l8 lab=ckc}
T {x1: delay that centres both samples} 260 60 0 0 0.2 0.2 {}
C {kit/INVx2_ASAP7_75t_L.sym} 600 0 0 0 {name=xck3}
C {devices/lab_pin.sym} 600 60 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 600 -60 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 540 -40 0 0 {name=l11 lab=ckc}
C {devices/lab_pin.sym} 660 -40 0 0 {name=l12 lab=ckb}
T {x2: drives seven clock pins} 560 60 0 0 0.2 0.2 {}
C {kit/INVxp67_ASAP7_75t_L.sym} 900 0 0 0 {name=xwa}
C {devices/lab_pin.sym} 900 60 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 900 -60 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 840 -40 0 0 {name=l15 lab=ck1g5}
C {devices/lab_pin.sym} 960 -40 0 0 {name=l16 lab=wb}
T {xp67: light load on the 100 ohm ck1g5 source} 860 60 0 0 0.2 0.2 {}
C {kit/INVxp67_ASAP7_75t_L.sym} 1200 0 0 0 {name=xwb}
C {devices/lab_pin.sym} 1200 60 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1200 -60 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 1140 -40 0 0 {name=l19 lab=wb}
C {devices/lab_pin.sym} 1260 -40 0 0 {name=l20 lab=wr}
T {xp67: restores ck1g5 polarity} 1160 60 0 0 0.2 0.2 {}
T {shift on the falling ck6 edge, mid-bit for the latch output} 0 200 0 0 0.3 0.3 {}
C {kit/DFFHQNx1_ASAP7_75t_L.sym} 0 320 0 0 {name=xs1}
C {devices/lab_pin.sym} 0 380 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 0 260 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} -60 280 0 0 {name=l23 lab=ckb}
C {devices/lab_pin.sym} -60 300 0 0 {name=l24 lab=d}
C {devices/lab_pin.sym} 60 280 0 0 {name=l25 lab=s1}
T {x1: smallest clock load} -40 380 0 0 0.2 0.2 {}
C {kit/DFFHQNx1_ASAP7_75t_L.sym} 300 320 0 0 {name=xs2}
C {devices/lab_pin.sym} 300 380 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 300 260 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 240 280 0 0 {name=l28 lab=ckb}
C {devices/lab_pin.sym} 240 300 0 0 {name=l29 lab=s1}
C {devices/lab_pin.sym} 360 280 0 0 {name=l30 lab=s2}
T {x1: smallest clock load} 260 380 0 0 0.2 0.2 {}
C {kit/DFFHQNx1_ASAP7_75t_L.sym} 600 320 0 0 {name=xs3}
C {devices/lab_pin.sym} 600 380 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 600 260 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 540 280 0 0 {name=l33 lab=ckb}
C {devices/lab_pin.sym} 540 300 0 0 {name=l34 lab=s2}
C {devices/lab_pin.sym} 660 280 0 0 {name=l35 lab=s3}
T {x1: smallest clock load} 560 380 0 0 0.2 0.2 {}
C {kit/DFFHQNx1_ASAP7_75t_L.sym} 900 320 0 0 {name=xs4}
C {devices/lab_pin.sym} 900 380 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 900 260 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 840 280 0 0 {name=l38 lab=ckb}
C {devices/lab_pin.sym} 840 300 0 0 {name=l39 lab=s3}
C {devices/lab_pin.sym} 960 280 0 0 {name=l40 lab=s4}
T {x1: smallest clock load} 860 380 0 0 0.2 0.2 {}
T {load enable, one ck6 cycle in four} 0 520 0 0 0.3 0.3 {}
C {kit/DFFHQNx1_ASAP7_75t_L.sym} 0 640 0 0 {name=xr1}
C {devices/lab_pin.sym} 0 700 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 0 580 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} -60 600 0 0 {name=l43 lab=ckb}
C {devices/lab_pin.sym} -60 620 0 0 {name=l44 lab=wr}
C {devices/lab_pin.sym} 60 600 0 0 {name=l45 lab=r1}
T {x1: smallest clock load} -40 700 0 0 0.2 0.2 {}
C {kit/DFFHQNx1_ASAP7_75t_L.sym} 300 640 0 0 {name=xr2}
C {devices/lab_pin.sym} 300 700 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 300 580 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 240 600 0 0 {name=l48 lab=ckb}
C {devices/lab_pin.sym} 240 620 0 0 {name=l49 lab=r1}
C {devices/lab_pin.sym} 360 600 0 0 {name=l50 lab=r2}
T {x1: smallest clock load} 260 700 0 0 0.2 0.2 {}
C {kit/NOR2xp33_ASAP7_75t_L.sym} 600 640 0 0 {name=xen}
C {devices/lab_pin.sym} 600 700 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 600 580 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 540 600 0 0 {name=l53 lab=r1}
C {devices/lab_pin.sym} 540 620 0 0 {name=l54 lab=r2}
C {devices/lab_pin.sym} 660 600 0 0 {name=l55 lab=load}
T {xp33: full-cycle path, one gate load} 560 700 0 0 0.2 0.2 {}
C {kit/ICGx1_ASAP7_75t_L.sym} 900 640 0 0 {name=xcg}
C {devices/lab_pin.sym} 900 700 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 900 580 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 840 600 0 0 {name=l58 lab=load}
C {devices/lab_pin.sym} 840 620 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 840 640 0 0 {name=l60 lab=ckb}
C {devices/lab_pin.sym} 960 600 0 0 {name=l61 lab=gck}
T {x1: four clock pins} 860 700 0 0 0.2 0.2 {}
T {parallel load} 0 840 0 0 0.3 0.3 {}
C {kit/DFFHQNx1_ASAP7_75t_L.sym} 0 960 0 0 {name=xo3}
C {devices/lab_pin.sym} 0 1020 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 0 900 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} -60 920 0 0 {name=l64 lab=gck}
C {devices/lab_pin.sym} -60 940 0 0 {name=l65 lab=s1}
C {devices/lab_pin.sym} 60 920 0 0 {name=l66 lab=q3}
T {x1: 1.5 GHz, light load} -40 1020 0 0 0.2 0.2 {}
C {kit/DFFHQNx1_ASAP7_75t_L.sym} 300 960 0 0 {name=xo2}
C {devices/lab_pin.sym} 300 1020 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 300 900 0 0 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 240 920 0 0 {name=l69 lab=gck}
C {devices/lab_pin.sym} 240 940 0 0 {name=l70 lab=s2}
C {devices/lab_pin.sym} 360 920 0 0 {name=l71 lab=p2}
T {x1: 1.5 GHz, light load} 260 1020 0 0 0.2 0.2 {}
C {kit/DFFHQNx1_ASAP7_75t_L.sym} 600 960 0 0 {name=xo1}
C {devices/lab_pin.sym} 600 1020 0 0 {name=l72 lab=vss}
C {devices/lab_pin.sym} 600 900 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 540 920 0 0 {name=l74 lab=gck}
C {devices/lab_pin.sym} 540 940 0 0 {name=l75 lab=s3}
C {devices/lab_pin.sym} 660 920 0 0 {name=l76 lab=q1}
T {x1: 1.5 GHz, light load} 560 1020 0 0 0.2 0.2 {}
C {kit/DFFHQNx1_ASAP7_75t_L.sym} 900 960 0 0 {name=xo0}
C {devices/lab_pin.sym} 900 1020 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 900 900 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 840 920 0 0 {name=l79 lab=gck}
C {devices/lab_pin.sym} 840 940 0 0 {name=l80 lab=s4}
C {devices/lab_pin.sym} 960 920 0 0 {name=l81 lab=p0}
T {x1: 1.5 GHz, light load} 860 1020 0 0 0.2 0.2 {}
C {kit/INVxp67_ASAP7_75t_L.sym} 300 1200 0 0 {name=xi2}
C {devices/lab_pin.sym} 300 1260 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 300 1140 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 240 1160 0 0 {name=l84 lab=p2}
C {devices/lab_pin.sym} 360 1160 0 0 {name=l85 lab=q2}
T {xp67: restores the polarity of an even stage} 260 1260 0 0 0.2 0.2 {}
C {kit/INVxp67_ASAP7_75t_L.sym} 900 1200 0 0 {name=xi0}
C {devices/lab_pin.sym} 900 1260 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 900 1140 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 840 1160 0 0 {name=l88 lab=p0}
C {devices/lab_pin.sym} 960 1160 0 0 {name=l89 lab=q0}
T {xp67: restores the polarity of an even stage} 860 1260 0 0 0.2 0.2 {}
