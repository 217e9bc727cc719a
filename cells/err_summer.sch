v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loads and main pair, as the even summer} 0 -100 0 0 0.3 0.3 {}
C {devices/res.sym} 0 -150 0 0 {name=R_outp value=270}
C {devices/lab_pin.sym} 0 -180 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l2 lab=outp}
T {270 ohm: the even summer's load, so h is in its volts} 40 -160 0 0 0.2 0.2 {}
C {devices/res.sym} 700 -150 0 0 {name=R_outn value=270}
C {devices/lab_pin.sym} 700 -180 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l4 lab=outn}
T {270 ohm: matches R_outp} 740 -160 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 0 0 0 {name=Nin_p model=nmos_lvt nfin=100}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {100 fins: the even summer's pair, same gain} 60 -10 0 0 0.2 0.2 {}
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
T {330 fins: the even summer's tail, same output common mode} 60 110 0 0 0.2 0.2 {}
T {tap pair} 1400 -100 0 0 0.3 0.3 {}
C {devices/nfet.sym} 1400 0 0 0 {name=Ntap_p model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l17 lab=outp}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l18 lab=tapp}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l19 lab=tap_tail}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l20 lab=vss}
T {32 fins: the even summer's tap pair} 1460 -10 0 0 0.2 0.2 {}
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
T {82 fins: gate from the even summer, so both taps share one dac} 1460 110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 220 0 0 {name=Ntap_tail_b model=nmos_lvt nfin=82}
C {devices/lab_pin.sym} 1420 190 0 0 {name=l29 lab=tap_tail_mid}
C {devices/lab_pin.sym} 1380 220 0 0 {name=l30 lab=tap_gate}
C {devices/lab_pin.sym} 1420 250 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l32 lab=vss}
T {82 fins: stacked like the even summer's tail} 1460 210 0 0 0.2 0.2 {}
T {threshold injection, sink on outp and source on outn} 2800 -100 0 0 0.3 0.3 {}
C {devices/nfet.sym} 2800 0 0 0 {name=Ncas model=nmos_lvt nfin=64}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l33 lab=outp}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l35 lab=isink}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l36 lab=vss}
T {64 fins: passes the dac sink, isink near 0.27 V at full scale} 2860 -10 0 0 0.2 0.2 {}
C {devices/nfet.sym} 3500 0 0 0 {name=Ncas_dummy model=nmos_lvt nfin=64}
C {devices/lab_pin.sym} 3520 -30 0 0 {name=l37 lab=outn}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 3520 30 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 3520 0 0 0 {name=l40 lab=vss}
T {64 fins: off, gives outn the drain load of Ncas} 3560 -10 0 0 0.2 0.2 {}
C {devices/pfet.sym} 3500 -150 0 0 {name=Nsource model=pmos_lvt nfin=80}
C {devices/lab_pin.sym} 3520 -180 0 0 {name=l41 lab=outn}
C {devices/lab_pin.sym} 3480 -150 0 0 {name=l42 lab=vb_source}
C {devices/lab_pin.sym} 3520 -120 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 3520 -150 0 0 {name=l44 lab=vdd}
T {80 fins: sources the same current as the sink into outn} 3560 -160 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2800 -150 0 0 {name=Nsource_dummy model=pmos_lvt nfin=80}
C {devices/lab_pin.sym} 2820 -180 0 0 {name=l45 lab=outp}
C {devices/lab_pin.sym} 2780 -150 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 2820 -120 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 2820 -150 0 0 {name=l48 lab=vdd}
T {80 fins: off, gives outp the drain load of Nsource} 2860 -160 0 0 0.2 0.2 {}
T {neutralization} 0 400 0 0 0.3 0.3 {}
C {devices/cap.sym} 0 500 0 0 {name=Cneut_p value=0.72f}
C {devices/lab_pin.sym} 0 470 0 0 {name=l49 lab=outp}
C {devices/lab_pin.sym} 0 530 0 0 {name=l50 lab=inp}
T {0.72 fF: Cgd of Nin_p across the other side, cancels the slicer's kick into the ctle} 40 490 0 0 0.2 0.2 {}
C {devices/cap.sym} 700 500 0 0 {name=Cneut_n value=0.72f}
C {devices/lab_pin.sym} 700 470 0 0 {name=l51 lab=outn}
C {devices/lab_pin.sym} 700 530 0 0 {name=l52 lab=inn}
T {0.72 fF: matches Cneut_p} 740 490 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=tapp}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=tapn}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=tap_gate}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=isink}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=vb_source}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=vb_sum}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=vss}
