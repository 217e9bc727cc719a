v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=ckin_p}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=ckin_n}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=idle}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=ckp}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=ckn}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=vss}
T {idle enable} 0 -140 0 0 0.3 0.3 {}
C {devices/pfet.sym} 0 -60 0 0 {name=Nen_p model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 lab=idle}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l4 lab=vdd}
T {1 fin: static control} 50 -75 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 40 0 0 {name=Nen_n model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 10 0 0 {name=l5 lab=en}
C {devices/lab_pin.sym} -20 40 0 0 {name=l6 lab=idle}
C {devices/lab_pin.sym} 20 70 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 40 0 0 {name=l8 lab=vss}
T {1 fin: static control} 50 25 0 0 0.2 0.2 {}
T {ckp rail} 0 170 0 0 0.3 0.3 {}
C {devices/pfet.sym} 0 260 0 0 {name=Nga_p model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 20 230 0 0 {name=l9 lab=a_p}
C {devices/lab_pin.sym} -20 260 0 0 {name=l10 lab=ckin_p}
C {devices/lab_pin.sym} 20 290 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 260 0 0 {name=l12 lab=vdd}
T {3 fins: light load on the 100 ohm source} 50 245 0 0 0.2 0.2 {}
C {devices/pfet.sym} 240 260 0 0 {name=Ngb_p model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 260 230 0 0 {name=l13 lab=a_p}
C {devices/lab_pin.sym} 220 260 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 260 290 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 260 260 0 0 {name=l16 lab=vdd}
T {3 fins: matches the clock pull-up} 290 245 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 380 0 0 {name=Ngc_p model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 350 0 0 {name=l17 lab=a_p}
C {devices/lab_pin.sym} -20 380 0 0 {name=l18 lab=ckin_p}
C {devices/lab_pin.sym} 20 410 0 0 {name=l19 lab=m_p}
C {devices/lab_pin.sym} 20 380 0 0 {name=l20 lab=vss}
T {4 fins: stack of two, threshold near vdd/2} 50 365 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 480 0 0 {name=Ngd_p model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 450 0 0 {name=l21 lab=m_p}
C {devices/lab_pin.sym} -20 480 0 0 {name=l22 lab=en}
C {devices/lab_pin.sym} 20 510 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 480 0 0 {name=l24 lab=vss}
T {4 fins: idle gate, off in idle} 50 465 0 0 0.2 0.2 {}
C {devices/pfet.sym} 520 260 0 0 {name=Nib_pp model=pmos_lvt nfin=12}
C {devices/lab_pin.sym} 540 230 0 0 {name=l25 lab=b_p}
C {devices/lab_pin.sym} 500 260 0 0 {name=l26 lab=a_p}
C {devices/lab_pin.sym} 540 290 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 540 260 0 0 {name=l28 lab=vdd}
T {12 fins: taper, wider pmos evens the edges} 570 245 0 0 0.2 0.2 {}
C {devices/nfet.sym} 520 380 0 0 {name=Nib_pn model=nmos_lvt nfin=10}
C {devices/lab_pin.sym} 540 350 0 0 {name=l29 lab=b_p}
C {devices/lab_pin.sym} 500 380 0 0 {name=l30 lab=a_p}
C {devices/lab_pin.sym} 540 410 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 540 380 0 0 {name=l32 lab=vss}
T {10 fins: taper, fanout of 3 from the gate} 570 365 0 0 0.2 0.2 {}
C {devices/pfet.sym} 800 260 0 0 {name=Nic_pp model=pmos_lvt nfin=30}
C {devices/lab_pin.sym} 820 230 0 0 {name=l33 lab=c_p}
C {devices/lab_pin.sym} 780 260 0 0 {name=l34 lab=b_p}
C {devices/lab_pin.sym} 820 290 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 820 260 0 0 {name=l36 lab=vdd}
T {30 fins: taper, fanout of 2.5} 850 245 0 0 0.2 0.2 {}
C {devices/nfet.sym} 800 380 0 0 {name=Nic_pn model=nmos_lvt nfin=24}
C {devices/lab_pin.sym} 820 350 0 0 {name=l37 lab=c_p}
C {devices/lab_pin.sym} 780 380 0 0 {name=l38 lab=b_p}
C {devices/lab_pin.sym} 820 410 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 820 380 0 0 {name=l40 lab=vss}
T {24 fins: taper, fanout of 2.5} 850 365 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1080 260 0 0 {name=Nio_pp model=pmos_lvt nfin=72}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l41 lab=ckp}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l42 lab=c_p}
C {devices/lab_pin.sym} 1100 290 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1100 260 0 0 {name=l44 lab=vdd}
T {72 fins: rises in 18.8 ps at the slicer pins at ss_hot through two slicers, two deser4 inverters and the RC route} 1130 245 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1080 380 0 0 {name=Nio_pn model=nmos_lvt nfin=58}
C {devices/lab_pin.sym} 1100 350 0 0 {name=l45 lab=ckp}
C {devices/lab_pin.sym} 1060 380 0 0 {name=l46 lab=c_p}
C {devices/lab_pin.sym} 1100 410 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1100 380 0 0 {name=l48 lab=vss}
T {58 fins: falls in 17.4 ps at the slicer pins at ss_hot, its ratio to the pmos holds the duty near 50 %} 1130 365 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1400 240 0 0 {name=Nxa_p model=pmos_lvt nfin=12}
C {devices/lab_pin.sym} 1420 210 0 0 {name=l49 lab=xp_p}
C {devices/lab_pin.sym} 1380 240 0 0 {name=l50 lab=idle}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1420 240 0 0 {name=l52 lab=vdd}
T {12 fins: opens the coupler in idle} 1450 225 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1400 340 0 0 {name=Nxb_p model=pmos_lvt nfin=12}
C {devices/lab_pin.sym} 1420 310 0 0 {name=l53 lab=c_p}
C {devices/lab_pin.sym} 1380 340 0 0 {name=l54 lab=c_n}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l55 lab=xp_p}
C {devices/lab_pin.sym} 1420 340 0 0 {name=l56 lab=vdd}
T {12 fins: coupler, 0.4 of the c stage, holds duty and skew at ss} 1450 325 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 440 0 0 {name=Nxc_p model=nmos_lvt nfin=12}
C {devices/lab_pin.sym} 1420 410 0 0 {name=l57 lab=c_p}
C {devices/lab_pin.sym} 1380 440 0 0 {name=l58 lab=c_n}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l59 lab=xn_p}
C {devices/lab_pin.sym} 1420 440 0 0 {name=l60 lab=vss}
T {12 fins: coupler, 0.5 of the c stage, holds duty and skew at ss} 1450 425 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 540 0 0 {name=Nxd_p model=nmos_lvt nfin=12}
C {devices/lab_pin.sym} 1420 510 0 0 {name=l61 lab=xn_p}
C {devices/lab_pin.sym} 1380 540 0 0 {name=l62 lab=en}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1420 540 0 0 {name=l64 lab=vss}
T {12 fins: opens the coupler in idle} 1450 525 0 0 0.2 0.2 {}
T {ckn rail} 0 690 0 0 0.3 0.3 {}
C {devices/pfet.sym} 0 780 0 0 {name=Nga_n model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 20 750 0 0 {name=l65 lab=a_n}
C {devices/lab_pin.sym} -20 780 0 0 {name=l66 lab=ckin_n}
C {devices/lab_pin.sym} 20 810 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 20 780 0 0 {name=l68 lab=vdd}
T {3 fins: light load on the 100 ohm source} 50 765 0 0 0.2 0.2 {}
C {devices/pfet.sym} 240 780 0 0 {name=Ngb_n model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 260 750 0 0 {name=l69 lab=a_n}
C {devices/lab_pin.sym} 220 780 0 0 {name=l70 lab=en}
C {devices/lab_pin.sym} 260 810 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 260 780 0 0 {name=l72 lab=vdd}
T {3 fins: matches the clock pull-up} 290 765 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 900 0 0 {name=Ngc_n model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 870 0 0 {name=l73 lab=a_n}
C {devices/lab_pin.sym} -20 900 0 0 {name=l74 lab=ckin_n}
C {devices/lab_pin.sym} 20 930 0 0 {name=l75 lab=m_n}
C {devices/lab_pin.sym} 20 900 0 0 {name=l76 lab=vss}
T {4 fins: stack of two, threshold near vdd/2} 50 885 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 1000 0 0 {name=Ngd_n model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 970 0 0 {name=l77 lab=m_n}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l78 lab=en}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l80 lab=vss}
T {4 fins: idle gate, off in idle} 50 985 0 0 0.2 0.2 {}
C {devices/pfet.sym} 520 780 0 0 {name=Nib_np model=pmos_lvt nfin=12}
C {devices/lab_pin.sym} 540 750 0 0 {name=l81 lab=b_n}
C {devices/lab_pin.sym} 500 780 0 0 {name=l82 lab=a_n}
C {devices/lab_pin.sym} 540 810 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 540 780 0 0 {name=l84 lab=vdd}
T {12 fins: matches Nib_pp} 570 765 0 0 0.2 0.2 {}
C {devices/nfet.sym} 520 900 0 0 {name=Nib_nn model=nmos_lvt nfin=10}
C {devices/lab_pin.sym} 540 870 0 0 {name=l85 lab=b_n}
C {devices/lab_pin.sym} 500 900 0 0 {name=l86 lab=a_n}
C {devices/lab_pin.sym} 540 930 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 540 900 0 0 {name=l88 lab=vss}
T {10 fins: matches Nib_pn} 570 885 0 0 0.2 0.2 {}
C {devices/pfet.sym} 800 780 0 0 {name=Nic_np model=pmos_lvt nfin=30}
C {devices/lab_pin.sym} 820 750 0 0 {name=l89 lab=c_n}
C {devices/lab_pin.sym} 780 780 0 0 {name=l90 lab=b_n}
C {devices/lab_pin.sym} 820 810 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 820 780 0 0 {name=l92 lab=vdd}
T {30 fins: matches Nic_pp} 850 765 0 0 0.2 0.2 {}
C {devices/nfet.sym} 800 900 0 0 {name=Nic_nn model=nmos_lvt nfin=24}
C {devices/lab_pin.sym} 820 870 0 0 {name=l93 lab=c_n}
C {devices/lab_pin.sym} 780 900 0 0 {name=l94 lab=b_n}
C {devices/lab_pin.sym} 820 930 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 820 900 0 0 {name=l96 lab=vss}
T {24 fins: matches Nic_pn} 850 885 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1080 780 0 0 {name=Nio_np model=pmos_lvt nfin=72}
C {devices/lab_pin.sym} 1100 750 0 0 {name=l97 lab=ckn}
C {devices/lab_pin.sym} 1060 780 0 0 {name=l98 lab=c_n}
C {devices/lab_pin.sym} 1100 810 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 1100 780 0 0 {name=l100 lab=vdd}
T {72 fins: matches Nio_pp, the ckn dummy in the lane top evens the load} 1130 765 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1080 900 0 0 {name=Nio_nn model=nmos_lvt nfin=58}
C {devices/lab_pin.sym} 1100 870 0 0 {name=l101 lab=ckn}
C {devices/lab_pin.sym} 1060 900 0 0 {name=l102 lab=c_n}
C {devices/lab_pin.sym} 1100 930 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1100 900 0 0 {name=l104 lab=vss}
T {58 fins: matches Nio_pn, the ckn dummy in the lane top evens the load} 1130 885 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1400 760 0 0 {name=Nxa_n model=pmos_lvt nfin=12}
C {devices/lab_pin.sym} 1420 730 0 0 {name=l105 lab=xp_n}
C {devices/lab_pin.sym} 1380 760 0 0 {name=l106 lab=idle}
C {devices/lab_pin.sym} 1420 790 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1420 760 0 0 {name=l108 lab=vdd}
T {12 fins: opens the coupler in idle} 1450 745 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1400 860 0 0 {name=Nxb_n model=pmos_lvt nfin=12}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l109 lab=c_n}
C {devices/lab_pin.sym} 1380 860 0 0 {name=l110 lab=c_p}
C {devices/lab_pin.sym} 1420 890 0 0 {name=l111 lab=xp_n}
C {devices/lab_pin.sym} 1420 860 0 0 {name=l112 lab=vdd}
T {12 fins: coupler, 0.4 of the c stage, holds duty and skew at ss} 1450 845 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 960 0 0 {name=Nxc_n model=nmos_lvt nfin=12}
C {devices/lab_pin.sym} 1420 930 0 0 {name=l113 lab=c_n}
C {devices/lab_pin.sym} 1380 960 0 0 {name=l114 lab=c_p}
C {devices/lab_pin.sym} 1420 990 0 0 {name=l115 lab=xn_n}
C {devices/lab_pin.sym} 1420 960 0 0 {name=l116 lab=vss}
T {12 fins: coupler, 0.5 of the c stage, holds duty and skew at ss} 1450 945 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 1060 0 0 {name=Nxd_n model=nmos_lvt nfin=12}
C {devices/lab_pin.sym} 1420 1030 0 0 {name=l117 lab=xn_n}
C {devices/lab_pin.sym} 1380 1060 0 0 {name=l118 lab=en}
C {devices/lab_pin.sym} 1420 1090 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1420 1060 0 0 {name=l120 lab=vss}
T {12 fins: opens the coupler in idle} 1450 1045 0 0 0.2 0.2 {}
