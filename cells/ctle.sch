v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=code3}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=code2}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=code1}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=code0}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=vb_ctle}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vss}
T {loads} 0 -240 0 0 0.3 0.3 {}
C {devices/res.sym} 0 -160 0 0 {name=Rdp value=225}
C {devices/lab_pin.sym} 0 -190 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l2 lab=outp}
T {225 ohm: 135 mV drop leaves the summer tails out of triode at ss} 60 -170 0 0 0.2 0.2 {}
C {devices/res.sym} 400 -160 0 0 {name=Rdn value=225}
C {devices/lab_pin.sym} 400 -190 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l4 lab=outn}
T {225 ohm: 135 mV drop leaves the summer tails out of triode at ss} 460 -170 0 0 0.2 0.2 {}
T {input pair} 0 -60 0 0 0.3 0.3 {}
C {devices/nfet.sym} 0 20 0 0 {name=Npair_p model=nmos_lvt nfin=120}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l5 lab=outn}
C {devices/lab_pin.sym} -20 20 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 20 50 0 0 {name=l7 lab=sp}
C {devices/lab_pin.sym} 20 20 0 0 {name=l8 lab=vss}
T {120 fins: 5 uA a fin, gm/Id near 11 at ss} 60 10 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 20 0 0 {name=Npair_n model=nmos_lvt nfin=120}
C {devices/lab_pin.sym} 420 -10 0 0 {name=l9 lab=outp}
C {devices/lab_pin.sym} 380 20 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 420 50 0 0 {name=l11 lab=sn}
C {devices/lab_pin.sym} 420 20 0 0 {name=l12 lab=vss}
T {120 fins: 5 uA a fin, gm/Id near 11 at ss} 460 10 0 0 0.2 0.2 {}
T {split tail} 0 100 0 0 0.3 0.3 {}
C {devices/nfet.sym} 0 180 0 0 {name=Ntail_p model=nmos_lvt nfin=200}
C {devices/lab_pin.sym} 20 150 0 0 {name=l13 lab=sp}
C {devices/lab_pin.sym} -20 180 0 0 {name=l14 lab=vb_ctle}
C {devices/lab_pin.sym} 20 210 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 180 0 0 {name=l16 lab=vss}
T {200 fins: 600 uA at 3 uA a fin, vdsat near 0.1 V} 60 170 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 180 0 0 {name=Ntail_n model=nmos_lvt nfin=200}
C {devices/lab_pin.sym} 420 150 0 0 {name=l17 lab=sn}
C {devices/lab_pin.sym} 380 180 0 0 {name=l18 lab=vb_ctle}
C {devices/lab_pin.sym} 420 210 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 420 180 0 0 {name=l20 lab=vss}
T {200 fins: 600 uA at 3 uA a fin, vdsat near 0.1 V} 460 170 0 0 0.2 0.2 {}
T {degeneration bank} 800 -240 0 0 0.3 0.3 {}
C {devices/cap.sym} 800 -160 0 0 {name=Cfix value=55f}
C {devices/lab_pin.sym} 800 -190 0 0 {name=l21 lab=sp}
C {devices/lab_pin.sym} 800 -130 0 0 {name=l22 lab=sn}
T {55 fF: gm/2 over 2 pi 12 GHz holds the first pole} 860 -170 0 0 0.2 0.2 {}
C {devices/res.sym} 800 -40 0 0 {name=Rs3 value=432}
C {devices/lab_pin.sym} 800 -70 0 0 {name=l23 lab=sp}
C {devices/lab_pin.sym} 800 -10 0 0 {name=l24 lab=s3}
T {432 ohm: 8 lsb with its switch across} 860 -50 0 0 0.2 0.2 {}
C {devices/cap.sym} 1200 -40 0 0 {name=Cs3 value=30.7f}
C {devices/lab_pin.sym} 1200 -70 0 0 {name=l25 lab=sp}
C {devices/lab_pin.sym} 1200 -10 0 0 {name=l26 lab=s3}
T {13.3 ps with its segment} 1260 -50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1600 -40 0 0 {name=Nsw3 model=nmos_lvt nfin=300}
C {devices/lab_pin.sym} 1620 -70 0 0 {name=l27 lab=sp}
C {devices/lab_pin.sym} 1580 -40 0 0 {name=l28 lab=code3_b}
C {devices/lab_pin.sym} 1620 -10 0 0 {name=l29 lab=s3}
C {devices/lab_pin.sym} 1620 -40 0 0 {name=l30 lab=vss}
T {300 fins: 35 ohm, equal switches keep code 0 low} 1660 -50 0 0 0.2 0.2 {}
C {devices/res.sym} 800 120 0 0 {name=Rs2 value=230}
C {devices/lab_pin.sym} 800 90 0 0 {name=l31 lab=s3}
C {devices/lab_pin.sym} 800 150 0 0 {name=l32 lab=s2}
T {230 ohm: 4 lsb with its switch across} 860 110 0 0 0.2 0.2 {}
C {devices/cap.sym} 1200 120 0 0 {name=Cs2 value=57.7f}
C {devices/lab_pin.sym} 1200 90 0 0 {name=l33 lab=s3}
C {devices/lab_pin.sym} 1200 150 0 0 {name=l34 lab=s2}
T {13.3 ps with its segment} 1260 110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1600 120 0 0 {name=Nsw2 model=nmos_lvt nfin=300}
C {devices/lab_pin.sym} 1620 90 0 0 {name=l35 lab=s3}
C {devices/lab_pin.sym} 1580 120 0 0 {name=l36 lab=code2_b}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l37 lab=s2}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l38 lab=vss}
T {300 fins: 35 ohm, equal switches keep code 0 low} 1660 110 0 0 0.2 0.2 {}
C {devices/res.sym} 800 280 0 0 {name=Rs1 value=127}
C {devices/lab_pin.sym} 800 250 0 0 {name=l39 lab=s2}
C {devices/lab_pin.sym} 800 310 0 0 {name=l40 lab=s1}
T {127 ohm: 2 lsb with its switch across} 860 270 0 0 0.2 0.2 {}
C {devices/cap.sym} 1200 280 0 0 {name=Cs1 value=104f}
C {devices/lab_pin.sym} 1200 250 0 0 {name=l41 lab=s2}
C {devices/lab_pin.sym} 1200 310 0 0 {name=l42 lab=s1}
T {13.3 ps with its segment} 1260 270 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1600 280 0 0 {name=Nsw1 model=nmos_lvt nfin=300}
C {devices/lab_pin.sym} 1620 250 0 0 {name=l43 lab=s2}
C {devices/lab_pin.sym} 1580 280 0 0 {name=l44 lab=code1_b}
C {devices/lab_pin.sym} 1620 310 0 0 {name=l45 lab=s1}
C {devices/lab_pin.sym} 1620 280 0 0 {name=l46 lab=vss}
T {300 fins: 35 ohm, equal switches keep code 0 low} 1660 270 0 0 0.2 0.2 {}
C {devices/res.sym} 800 440 0 0 {name=Rs0 value=74}
C {devices/lab_pin.sym} 800 410 0 0 {name=l47 lab=s1}
C {devices/lab_pin.sym} 800 470 0 0 {name=l48 lab=sn}
T {74 ohm: 50 ohm lsb with its switch across} 860 430 0 0 0.2 0.2 {}
C {devices/cap.sym} 1200 440 0 0 {name=Cs0 value=179f}
C {devices/lab_pin.sym} 1200 410 0 0 {name=l49 lab=s1}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l50 lab=sn}
T {13.3 ps with its segment} 1260 430 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1600 440 0 0 {name=Nsw0 model=nmos_lvt nfin=300}
C {devices/lab_pin.sym} 1620 410 0 0 {name=l51 lab=s1}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l52 lab=code0_b}
C {devices/lab_pin.sym} 1620 470 0 0 {name=l53 lab=sn}
C {devices/lab_pin.sym} 1620 440 0 0 {name=l54 lab=vss}
T {300 fins: 35 ohm, equal switches keep code 0 low} 1660 430 0 0 0.2 0.2 {}
T {switch drivers} 2200 -240 0 0 0.3 0.3 {}
C {devices/pfet.sym} 2200 -160 0 0 {name=Ninv3_p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 2220 -190 0 0 {name=l55 lab=code3_b}
C {devices/lab_pin.sym} 2180 -160 0 0 {name=l56 lab=code3}
C {devices/lab_pin.sym} 2220 -130 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 2220 -160 0 0 {name=l58 lab=vdd}
T {2 fins: static switch gate} 2260 -170 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2200 -80 0 0 {name=Ninv3_n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 2220 -110 0 0 {name=l59 lab=code3_b}
C {devices/lab_pin.sym} 2180 -80 0 0 {name=l60 lab=code3}
C {devices/lab_pin.sym} 2220 -50 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 2220 -80 0 0 {name=l62 lab=vss}
T {2 fins: static switch gate} 2260 -90 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2200 40 0 0 {name=Ninv2_p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 2220 10 0 0 {name=l63 lab=code2_b}
C {devices/lab_pin.sym} 2180 40 0 0 {name=l64 lab=code2}
C {devices/lab_pin.sym} 2220 70 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 2220 40 0 0 {name=l66 lab=vdd}
T {2 fins: static switch gate} 2260 30 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2200 120 0 0 {name=Ninv2_n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 2220 90 0 0 {name=l67 lab=code2_b}
C {devices/lab_pin.sym} 2180 120 0 0 {name=l68 lab=code2}
C {devices/lab_pin.sym} 2220 150 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 2220 120 0 0 {name=l70 lab=vss}
T {2 fins: static switch gate} 2260 110 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2200 240 0 0 {name=Ninv1_p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 2220 210 0 0 {name=l71 lab=code1_b}
C {devices/lab_pin.sym} 2180 240 0 0 {name=l72 lab=code1}
C {devices/lab_pin.sym} 2220 270 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 2220 240 0 0 {name=l74 lab=vdd}
T {2 fins: static switch gate} 2260 230 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2200 320 0 0 {name=Ninv1_n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 2220 290 0 0 {name=l75 lab=code1_b}
C {devices/lab_pin.sym} 2180 320 0 0 {name=l76 lab=code1}
C {devices/lab_pin.sym} 2220 350 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 2220 320 0 0 {name=l78 lab=vss}
T {2 fins: static switch gate} 2260 310 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2200 440 0 0 {name=Ninv0_p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 2220 410 0 0 {name=l79 lab=code0_b}
C {devices/lab_pin.sym} 2180 440 0 0 {name=l80 lab=code0}
C {devices/lab_pin.sym} 2220 470 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 2220 440 0 0 {name=l82 lab=vdd}
T {2 fins: static switch gate} 2260 430 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2200 520 0 0 {name=Ninv0_n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 2220 490 0 0 {name=l83 lab=code0_b}
C {devices/lab_pin.sym} 2180 520 0 0 {name=l84 lab=code0}
C {devices/lab_pin.sym} 2220 550 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 2220 520 0 0 {name=l86 lab=vss}
T {2 fins: static switch gate} 2260 510 0 0 0.2 0.2 {}
