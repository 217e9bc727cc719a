v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {local reference} 0 -260 0 0 0.3 0.3 {}
C {devices/nfet.sym} 0 0 0 0 {name=Nref model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=mirror}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vb_dac}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {1 fin: 10 uA from the bias density} 60 -10 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 -150 0 0 {name=Nmirror model=pmos_lvt nfin=31}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l5 lab=mirror}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l6 lab=mirror}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l8 lab=vdd}
T {31 fins: scales the 10 uA reference down} 60 -160 0 0 0.2 0.2 {}
C {devices/pfet.sym} 500 -150 0 0 {name=Nlsb model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 520 -180 0 0 {name=l9 lab=unit}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l10 lab=mirror}
C {devices/lab_pin.sym} 520 -120 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 520 -150 0 0 {name=l12 lab=vdd}
T {2 fins: 0.8 uA lsb at tt} 560 -160 0 0 0.2 0.2 {}
C {devices/nfet.sym} 500 0 0 0 {name=Nunit_a model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l13 lab=unit}
C {devices/lab_pin.sym} 480 0 0 0 {name=l14 lab=unit}
C {devices/lab_pin.sym} 520 30 0 0 {name=l15 lab=unit_mid}
C {devices/lab_pin.sym} 520 0 0 0 {name=l16 lab=vss}
T {1 fin: diode of the unit stack} 560 -10 0 0 0.2 0.2 {}
C {devices/nfet.sym} 500 100 0 0 {name=Nunit_b model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 520 70 0 0 {name=l17 lab=unit_mid}
C {devices/lab_pin.sym} 480 100 0 0 {name=l18 lab=unit}
C {devices/lab_pin.sym} 520 130 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 520 100 0 0 {name=l20 lab=vss}
T {1 fin: stacked to cut DIBL at the output} 560 90 0 0 0.2 0.2 {}
T {binary cells, code5 left} 1000 -260 0 0 0.3 0.3 {}
C {devices/nfet.sym} 1000 -150 0 0 {name=Nsw5 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 1020 -180 0 0 {name=l21 lab=iout}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l22 lab=code5}
C {devices/lab_pin.sym} 1020 -120 0 0 {name=l23 lab=cell5}
C {devices/lab_pin.sym} 1020 -150 0 0 {name=l24 lab=vss}
T {8 fins: switch, drop under 10 mV} 1060 -160 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1000 0 0 0 {name=Ncell5_a model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l25 lab=cell5}
C {devices/lab_pin.sym} 980 0 0 0 {name=l26 lab=unit}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l27 lab=cell5_mid}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l28 lab=vss}
T {32 fins: weight 32} 1060 -10 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1000 100 0 0 {name=Ncell5_b model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l29 lab=cell5_mid}
C {devices/lab_pin.sym} 980 100 0 0 {name=l30 lab=unit}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l32 lab=vss}
T {32 fins: lower half of the stack} 1060 90 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1500 -150 0 0 {name=Nsw4 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 1520 -180 0 0 {name=l33 lab=iout}
C {devices/lab_pin.sym} 1480 -150 0 0 {name=l34 lab=code4}
C {devices/lab_pin.sym} 1520 -120 0 0 {name=l35 lab=cell4}
C {devices/lab_pin.sym} 1520 -150 0 0 {name=l36 lab=vss}
T {4 fins: switch, drop under 10 mV} 1560 -160 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1500 0 0 0 {name=Ncell4_a model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l37 lab=cell4}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l38 lab=unit}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l39 lab=cell4_mid}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l40 lab=vss}
T {16 fins: weight 16} 1560 -10 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1500 100 0 0 {name=Ncell4_b model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l41 lab=cell4_mid}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l42 lab=unit}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l44 lab=vss}
T {16 fins: lower half of the stack} 1560 90 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2000 -150 0 0 {name=Nsw3 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 2020 -180 0 0 {name=l45 lab=iout}
C {devices/lab_pin.sym} 1980 -150 0 0 {name=l46 lab=code3}
C {devices/lab_pin.sym} 2020 -120 0 0 {name=l47 lab=cell3}
C {devices/lab_pin.sym} 2020 -150 0 0 {name=l48 lab=vss}
T {2 fins: switch, drop under 10 mV} 2060 -160 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2000 0 0 0 {name=Ncell3_a model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l49 lab=cell3}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l50 lab=unit}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l51 lab=cell3_mid}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l52 lab=vss}
T {8 fins: weight 8} 2060 -10 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2000 100 0 0 {name=Ncell3_b model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 2020 70 0 0 {name=l53 lab=cell3_mid}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l54 lab=unit}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 2020 100 0 0 {name=l56 lab=vss}
T {8 fins: lower half of the stack} 2060 90 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2500 -150 0 0 {name=Nsw2 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 2520 -180 0 0 {name=l57 lab=iout}
C {devices/lab_pin.sym} 2480 -150 0 0 {name=l58 lab=code2}
C {devices/lab_pin.sym} 2520 -120 0 0 {name=l59 lab=cell2}
C {devices/lab_pin.sym} 2520 -150 0 0 {name=l60 lab=vss}
T {1 fin: switch, drop under 10 mV} 2560 -160 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2500 0 0 0 {name=Ncell2_a model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l61 lab=cell2}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l62 lab=unit}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l63 lab=cell2_mid}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l64 lab=vss}
T {4 fins: weight 4} 2560 -10 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2500 100 0 0 {name=Ncell2_b model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 2520 70 0 0 {name=l65 lab=cell2_mid}
C {devices/lab_pin.sym} 2480 100 0 0 {name=l66 lab=unit}
C {devices/lab_pin.sym} 2520 130 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2520 100 0 0 {name=l68 lab=vss}
T {4 fins: lower half of the stack} 2560 90 0 0 0.2 0.2 {}
C {devices/nfet.sym} 3000 -150 0 0 {name=Nsw1 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 3020 -180 0 0 {name=l69 lab=iout}
C {devices/lab_pin.sym} 2980 -150 0 0 {name=l70 lab=code1}
C {devices/lab_pin.sym} 3020 -120 0 0 {name=l71 lab=cell1}
C {devices/lab_pin.sym} 3020 -150 0 0 {name=l72 lab=vss}
T {1 fin: switch, drop under 10 mV} 3060 -160 0 0 0.2 0.2 {}
C {devices/nfet.sym} 3000 0 0 0 {name=Ncell1_a model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l73 lab=cell1}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l74 lab=unit}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l75 lab=cell1_mid}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l76 lab=vss}
T {2 fins: weight 2} 3060 -10 0 0 0.2 0.2 {}
C {devices/nfet.sym} 3000 100 0 0 {name=Ncell1_b model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 3020 70 0 0 {name=l77 lab=cell1_mid}
C {devices/lab_pin.sym} 2980 100 0 0 {name=l78 lab=unit}
C {devices/lab_pin.sym} 3020 130 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 3020 100 0 0 {name=l80 lab=vss}
T {2 fins: lower half of the stack} 3060 90 0 0 0.2 0.2 {}
C {devices/nfet.sym} 3500 -150 0 0 {name=Nsw0 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 3520 -180 0 0 {name=l81 lab=iout}
C {devices/lab_pin.sym} 3480 -150 0 0 {name=l82 lab=code0}
C {devices/lab_pin.sym} 3520 -120 0 0 {name=l83 lab=cell0}
C {devices/lab_pin.sym} 3520 -150 0 0 {name=l84 lab=vss}
T {1 fin: switch, drop under 10 mV} 3560 -160 0 0 0.2 0.2 {}
C {devices/nfet.sym} 3500 0 0 0 {name=Ncell0_a model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 3520 -30 0 0 {name=l85 lab=cell0}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l86 lab=unit}
C {devices/lab_pin.sym} 3520 30 0 0 {name=l87 lab=cell0_mid}
C {devices/lab_pin.sym} 3520 0 0 0 {name=l88 lab=vss}
T {1 fin: weight 1} 3560 -10 0 0 0.2 0.2 {}
C {devices/nfet.sym} 3500 100 0 0 {name=Ncell0_b model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 3520 70 0 0 {name=l89 lab=cell0_mid}
C {devices/lab_pin.sym} 3480 100 0 0 {name=l90 lab=unit}
C {devices/lab_pin.sym} 3520 130 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 3520 100 0 0 {name=l92 lab=vss}
T {1 fin: lower half of the stack} 3560 90 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=code5}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=code4}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=code3}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=code2}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=code1}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=code0}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=vb_dac}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=iout}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vss}
