v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pads and termination} 0 -100 0 0 0.3 0.3 {}
T {pad and esd load of the channel model} 120 -5 0 0 0.2 0.2 {}
T {pad and esd load of the channel model} 120 115 0 0 0.2 0.2 {}
T {half of 100 ohm differential} 120 235 0 0 0.2 0.2 {}
T {half of 100 ohm differential} 120 355 0 0 0.2 0.2 {}
T {common mode return, 13 ohm at 6 ghz} 120 475 0 0 0.2 0.2 {}
T {ac coupling and input bias} 600 -100 0 0 0.3 0.3 {}
T {50x the ctle gate load, 2 % loss} 720 -5 0 0 0.2 0.2 {}
T {50x the ctle gate load, 2 % loss} 720 115 0 0 0.2 0.2 {}
T {high-pass 1.0 mhz with 1.02 pf} 720 235 0 0 0.2 0.2 {}
T {high-pass 1.0 mhz with 1.02 pf} 720 355 0 0 0.2 0.2 {}
C {devices/cap.sym} 0 0 0 0 {name=Cpad_p value=150f}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=pad_p}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
C {devices/cap.sym} 0 120 0 0 {name=Cpad_n value=150f}
C {devices/lab_pin.sym} 0 90 0 0 {name=l3 lab=pad_n}
C {devices/lab_pin.sym} 0 150 0 0 {name=l4 lab=vss}
C {devices/res.sym} 0 240 0 0 {name=Rterm_p value=50}
C {devices/lab_pin.sym} 0 210 0 0 {name=l5 lab=pad_p}
C {devices/lab_pin.sym} 0 270 0 0 {name=l6 lab=ctap}
C {devices/res.sym} 0 360 0 0 {name=Rterm_n value=50}
C {devices/lab_pin.sym} 0 330 0 0 {name=l7 lab=pad_n}
C {devices/lab_pin.sym} 0 390 0 0 {name=l8 lab=ctap}
C {devices/cap.sym} 0 480 0 0 {name=Cctap value=2p}
C {devices/lab_pin.sym} 0 450 0 0 {name=l9 lab=ctap}
C {devices/lab_pin.sym} 0 510 0 0 {name=l10 lab=vss}
C {devices/cap.sym} 600 0 0 0 {name=Cac_p value=1p}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l11 lab=pad_p}
C {devices/lab_pin.sym} 600 30 0 0 {name=l12 lab=inp}
C {devices/cap.sym} 600 120 0 0 {name=Cac_n value=1p}
C {devices/lab_pin.sym} 600 90 0 0 {name=l13 lab=pad_n}
C {devices/lab_pin.sym} 600 150 0 0 {name=l14 lab=inn}
C {devices/res.sym} 600 240 0 0 {name=Rbias_p value=160k}
C {devices/lab_pin.sym} 600 210 0 0 {name=l15 lab=inp}
C {devices/lab_pin.sym} 600 270 0 0 {name=l16 lab=vcm}
C {devices/res.sym} 600 360 0 0 {name=Rbias_n value=160k}
C {devices/lab_pin.sym} 600 330 0 0 {name=l17 lab=inn}
C {devices/lab_pin.sym} 600 390 0 0 {name=l18 lab=vcm}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=pad_p}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=pad_n}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=inp}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=vcm}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vss}
