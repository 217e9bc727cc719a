v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loads and main pair} 0 -260 0 0 0.3 0.3 {}
C {devices/res.sym} 0 -150 0 0 {name=R_outp value=270}
C {devices/lab_pin.sym} 0 -180 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l2 lab=outp}
T {270 ohm: 2.7 ps with the slicer loads, output cm near 0.54 V} 40 -160 0 0 0.2 0.2 {}
C {devices/res.sym} 700 -150 0 0 {name=R_outn value=270}
C {devices/lab_pin.sym} 700 -180 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l4 lab=outn}
T {270 ohm: matches R_outp} 740 -160 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 0 0 0 {name=Nin_p model=nmos_lvt nfin=100}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {100 fins: 5 uA/fin, vgs near 0.36 V at ss} 60 -10 0 0 0.2 0.2 {}
C {devices/nfet.sym} 700 0 0 0 {name=Nin_n model=nmos_lvt nfin=100}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l9 lab=outp}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 720 30 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 720 0 0 0 {name=l12 lab=vss}
T {100 fins: matches Nin_p} 760 -10 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 120 0 0 {name=Ntail model=nmos_lvt nfin=330}
C {devices/lab_pin.sym} 20 90 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} -20 120 0 0 {name=l14 lab=vb_sum}
C {devices/lab_pin.sym} 20 150 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 120 0 0 {name=l16 lab=vss}
T {330 fins: 1 mA at 3 uA/fin, vdsat near 0.1 V} 60 110 0 0 0.2 0.2 {}
T {tap pair} 1400 -260 0 0 0.3 0.3 {}
C {devices/nfet.sym} 1400 0 0 0 {name=Ntap_p model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l17 lab=outp}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l18 lab=tapp}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l19 lab=tap_tail}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l20 lab=vss}
T {32 fins: tap source above 0.25 V at full scale} 1460 -10 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2100 0 0 0 {name=Ntap_n model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l21 lab=outn}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 lab=tapn}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l23 lab=tap_tail}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l24 lab=vss}
T {32 fins: matches Ntap_p} 2160 -10 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 120 0 0 {name=Ntap_tail_a model=nmos_lvt nfin=82}
C {devices/lab_pin.sym} 1420 90 0 0 {name=l25 lab=tap_tail}
C {devices/lab_pin.sym} 1380 120 0 0 {name=l26 lab=tap_gate}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l27 lab=tap_tail_mid}
C {devices/lab_pin.sym} 1420 120 0 0 {name=l28 lab=vss}
T {82 fins: 8.2 times the dac current, h1 100 mV at 63} 1460 110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 220 0 0 {name=Ntap_tail_b model=nmos_lvt nfin=82}
C {devices/lab_pin.sym} 1420 190 0 0 {name=l29 lab=tap_tail_mid}
C {devices/lab_pin.sym} 1380 220 0 0 {name=l30 lab=tap_gate}
C {devices/lab_pin.sym} 1420 250 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l32 lab=vss}
T {82 fins: stacked to cut DIBL error at low codes} 1460 210 0 0 0.2 0.2 {}
T {tap current mirror, stacked pairs} 2800 -360 0 0 0.3 0.3 {}
C {devices/pfet.sym} 2800 -250 0 0 {name=Nitap_a model=pmos_lvt nfin=20}
C {devices/lab_pin.sym} 2820 -280 0 0 {name=l33 lab=itap_mid}
C {devices/lab_pin.sym} 2780 -250 0 0 {name=l34 lab=itap}
C {devices/lab_pin.sym} 2820 -220 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 2820 -250 0 0 {name=l36 lab=vdd}
T {20 fins: itap above 0.3 V at full scale} 2860 -260 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2800 -150 0 0 {name=Nitap_b model=pmos_lvt nfin=20}
C {devices/lab_pin.sym} 2820 -180 0 0 {name=l37 lab=itap}
C {devices/lab_pin.sym} 2780 -150 0 0 {name=l38 lab=itap}
C {devices/lab_pin.sym} 2820 -120 0 0 {name=l39 lab=itap_mid}
C {devices/lab_pin.sym} 2820 -150 0 0 {name=l40 lab=vdd}
T {20 fins: stacked, the copy sees another vds} 2860 -160 0 0 0.2 0.2 {}
C {devices/pfet.sym} 3500 -250 0 0 {name=Nitap_copy_a model=pmos_lvt nfin=20}
C {devices/lab_pin.sym} 3520 -280 0 0 {name=l41 lab=copy_mid}
C {devices/lab_pin.sym} 3480 -250 0 0 {name=l42 lab=itap}
C {devices/lab_pin.sym} 3520 -220 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 3520 -250 0 0 {name=l44 lab=vdd}
T {20 fins: 1:1 copy of the dac current} 3560 -260 0 0 0.2 0.2 {}
C {devices/pfet.sym} 3500 -150 0 0 {name=Nitap_copy_b model=pmos_lvt nfin=20}
C {devices/lab_pin.sym} 3520 -180 0 0 {name=l45 lab=tap_gate}
C {devices/lab_pin.sym} 3480 -150 0 0 {name=l46 lab=itap}
C {devices/lab_pin.sym} 3520 -120 0 0 {name=l47 lab=copy_mid}
C {devices/lab_pin.sym} 3520 -150 0 0 {name=l48 lab=vdd}
T {20 fins: matches Nitap_b} 3560 -160 0 0 0.2 0.2 {}
C {devices/nfet.sym} 3500 0 0 0 {name=Ntap_diode_a model=nmos_lvt nfin=10}
C {devices/lab_pin.sym} 3520 -30 0 0 {name=l49 lab=tap_gate}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l50 lab=tap_gate}
C {devices/lab_pin.sym} 3520 30 0 0 {name=l51 lab=tap_diode_mid}
C {devices/lab_pin.sym} 3520 0 0 0 {name=l52 lab=vss}
T {10 fins: 5 uA/fin at full scale} 3560 -10 0 0 0.2 0.2 {}
C {devices/nfet.sym} 3500 100 0 0 {name=Ntap_diode_b model=nmos_lvt nfin=10}
C {devices/lab_pin.sym} 3520 70 0 0 {name=l53 lab=tap_diode_mid}
C {devices/lab_pin.sym} 3480 100 0 0 {name=l54 lab=tap_gate}
C {devices/lab_pin.sym} 3520 130 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 3520 100 0 0 {name=l56 lab=vss}
T {10 fins: lower half of the diode stack} 3560 90 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=tapp}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=tapn}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=itap}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=vb_sum}
C {devices/opin.sym} -400 320 0 0 {name=p11 lab=tap_gate}
C {devices/iopin.sym} -400 360 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 400 0 0 {name=p10 lab=vss}
