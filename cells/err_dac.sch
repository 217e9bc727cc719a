v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {thermometer decode of code5 to code3, therm4 is code5} 0 -300 0 0 0.3 0.3 {}
C {devices/nfet.sym} 0 -100 0 0 {name=Nnor1_n0 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=therm1_b}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=code5}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=vss}
T {1 fin: static decode} 60 -110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 -100 0 0 {name=Nnor1_n1 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l5 lab=therm1_b}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l6 lab=code4}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l8 lab=vss}
T {1 fin: static decode} 460 -110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 800 -100 0 0 {name=Nnor1_n2 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l9 lab=therm1_b}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l10 lab=code3}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l12 lab=vss}
T {1 fin: static decode} 860 -110 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 -200 0 0 {name=Nnor1_p0 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l13 lab=nor1_x0}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l14 lab=code5}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l16 lab=vdd}
T {1 fin: static decode} 60 -210 0 0 0.2 0.2 {}
C {devices/pfet.sym} 400 -200 0 0 {name=Nnor1_p1 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l17 lab=nor1_x1}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l18 lab=code4}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l19 lab=nor1_x0}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l20 lab=vdd}
T {1 fin: static decode} 460 -210 0 0 0.2 0.2 {}
C {devices/pfet.sym} 800 -200 0 0 {name=Nnor1_p2 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l21 lab=therm1_b}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l22 lab=code3}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l23 lab=nor1_x1}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l24 lab=vdd}
T {1 fin: static decode} 860 -210 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1200 -200 0 0 {name=Ninv1_p model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l25 lab=therm1}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l26 lab=therm1_b}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l28 lab=vdd}
T {1 fin: static decode} 1260 -210 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1200 -100 0 0 {name=Ninv1_n model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l29 lab=therm1}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l30 lab=therm1_b}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l32 lab=vss}
T {1 fin: static decode} 1260 -110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 200 0 0 {name=Nnor2_n0 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 170 0 0 {name=l33 lab=therm2_b}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=code5}
C {devices/lab_pin.sym} 20 230 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
T {1 fin: static decode} 60 190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 200 0 0 {name=Nnor2_n1 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 170 0 0 {name=l37 lab=therm2_b}
C {devices/lab_pin.sym} 380 200 0 0 {name=l38 lab=code4}
C {devices/lab_pin.sym} 420 230 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l40 lab=vss}
T {1 fin: static decode} 460 190 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 100 0 0 {name=Nnor2_p0 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 70 0 0 {name=l41 lab=nor2_x0}
C {devices/lab_pin.sym} -20 100 0 0 {name=l42 lab=code5}
C {devices/lab_pin.sym} 20 130 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 20 100 0 0 {name=l44 lab=vdd}
T {1 fin: static decode} 60 90 0 0 0.2 0.2 {}
C {devices/pfet.sym} 400 100 0 0 {name=Nnor2_p1 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 70 0 0 {name=l45 lab=therm2_b}
C {devices/lab_pin.sym} 380 100 0 0 {name=l46 lab=code4}
C {devices/lab_pin.sym} 420 130 0 0 {name=l47 lab=nor2_x0}
C {devices/lab_pin.sym} 420 100 0 0 {name=l48 lab=vdd}
T {1 fin: static decode} 460 90 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1200 100 0 0 {name=Ninv2_p model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l49 lab=therm2}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l50 lab=therm2_b}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l52 lab=vdd}
T {1 fin: static decode} 1260 90 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1200 200 0 0 {name=Ninv2_n model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l53 lab=therm2}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l54 lab=therm2_b}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l56 lab=vss}
T {1 fin: static decode} 1260 190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 500 0 0 {name=Naoi3_n0 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 470 0 0 {name=l57 lab=therm3_b}
C {devices/lab_pin.sym} -20 500 0 0 {name=l58 lab=code5}
C {devices/lab_pin.sym} 20 530 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 20 500 0 0 {name=l60 lab=vss}
T {1 fin: static decode} 60 490 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 500 0 0 {name=Naoi3_n1 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 470 0 0 {name=l61 lab=therm3_b}
C {devices/lab_pin.sym} 380 500 0 0 {name=l62 lab=code4}
C {devices/lab_pin.sym} 420 530 0 0 {name=l63 lab=aoi3_x}
C {devices/lab_pin.sym} 420 500 0 0 {name=l64 lab=vss}
T {1 fin: static decode} 460 490 0 0 0.2 0.2 {}
C {devices/nfet.sym} 800 500 0 0 {name=Naoi3_n2 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 470 0 0 {name=l65 lab=aoi3_x}
C {devices/lab_pin.sym} 780 500 0 0 {name=l66 lab=code3}
C {devices/lab_pin.sym} 820 530 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 820 500 0 0 {name=l68 lab=vss}
T {1 fin: static decode} 860 490 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 400 0 0 {name=Naoi3_p0 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 370 0 0 {name=l69 lab=aoi3_y}
C {devices/lab_pin.sym} -20 400 0 0 {name=l70 lab=code5}
C {devices/lab_pin.sym} 20 430 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 0 {name=l72 lab=vdd}
T {1 fin: static decode} 60 390 0 0 0.2 0.2 {}
C {devices/pfet.sym} 400 400 0 0 {name=Naoi3_p1 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 370 0 0 {name=l73 lab=therm3_b}
C {devices/lab_pin.sym} 380 400 0 0 {name=l74 lab=code4}
C {devices/lab_pin.sym} 420 430 0 0 {name=l75 lab=aoi3_y}
C {devices/lab_pin.sym} 420 400 0 0 {name=l76 lab=vdd}
T {1 fin: static decode} 460 390 0 0 0.2 0.2 {}
C {devices/pfet.sym} 800 400 0 0 {name=Naoi3_p2 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 370 0 0 {name=l77 lab=therm3_b}
C {devices/lab_pin.sym} 780 400 0 0 {name=l78 lab=code3}
C {devices/lab_pin.sym} 820 430 0 0 {name=l79 lab=aoi3_y}
C {devices/lab_pin.sym} 820 400 0 0 {name=l80 lab=vdd}
T {1 fin: static decode} 860 390 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1200 400 0 0 {name=Ninv3_p model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l81 lab=therm3}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l82 lab=therm3_b}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l84 lab=vdd}
T {1 fin: static decode} 1260 390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1200 500 0 0 {name=Ninv3_n model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l85 lab=therm3}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l86 lab=therm3_b}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l88 lab=vss}
T {1 fin: static decode} 1260 490 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 800 0 0 {name=Noai5_n0 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 770 0 0 {name=l89 lab=therm5_b}
C {devices/lab_pin.sym} -20 800 0 0 {name=l90 lab=code5}
C {devices/lab_pin.sym} 20 830 0 0 {name=l91 lab=oai5_x}
C {devices/lab_pin.sym} 20 800 0 0 {name=l92 lab=vss}
T {1 fin: static decode} 60 790 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 800 0 0 {name=Noai5_n1 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 770 0 0 {name=l93 lab=oai5_x}
C {devices/lab_pin.sym} 380 800 0 0 {name=l94 lab=code4}
C {devices/lab_pin.sym} 420 830 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 420 800 0 0 {name=l96 lab=vss}
T {1 fin: static decode} 460 790 0 0 0.2 0.2 {}
C {devices/nfet.sym} 800 800 0 0 {name=Noai5_n2 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 770 0 0 {name=l97 lab=oai5_x}
C {devices/lab_pin.sym} 780 800 0 0 {name=l98 lab=code3}
C {devices/lab_pin.sym} 820 830 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 820 800 0 0 {name=l100 lab=vss}
T {1 fin: static decode} 860 790 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 700 0 0 {name=Noai5_p0 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 670 0 0 {name=l101 lab=therm5_b}
C {devices/lab_pin.sym} -20 700 0 0 {name=l102 lab=code5}
C {devices/lab_pin.sym} 20 730 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 20 700 0 0 {name=l104 lab=vdd}
T {1 fin: static decode} 60 690 0 0 0.2 0.2 {}
C {devices/pfet.sym} 400 700 0 0 {name=Noai5_p1 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 670 0 0 {name=l105 lab=oai5_y}
C {devices/lab_pin.sym} 380 700 0 0 {name=l106 lab=code4}
C {devices/lab_pin.sym} 420 730 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 420 700 0 0 {name=l108 lab=vdd}
T {1 fin: static decode} 460 690 0 0 0.2 0.2 {}
C {devices/pfet.sym} 800 700 0 0 {name=Noai5_p2 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 670 0 0 {name=l109 lab=therm5_b}
C {devices/lab_pin.sym} 780 700 0 0 {name=l110 lab=code3}
C {devices/lab_pin.sym} 820 730 0 0 {name=l111 lab=oai5_y}
C {devices/lab_pin.sym} 820 700 0 0 {name=l112 lab=vdd}
T {1 fin: static decode} 860 690 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1200 700 0 0 {name=Ninv5_p model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l113 lab=therm5}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l114 lab=therm5_b}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l116 lab=vdd}
T {1 fin: static decode} 1260 690 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1200 800 0 0 {name=Ninv5_n model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l117 lab=therm5}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l118 lab=therm5_b}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l120 lab=vss}
T {1 fin: static decode} 1260 790 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 1000 0 0 {name=Nnand6_p0 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 970 0 0 {name=l121 lab=therm6_b}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l122 lab=code5}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l124 lab=vdd}
T {1 fin: static decode} 60 990 0 0 0.2 0.2 {}
C {devices/pfet.sym} 400 1000 0 0 {name=Nnand6_p1 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 970 0 0 {name=l125 lab=therm6_b}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l126 lab=code4}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l128 lab=vdd}
T {1 fin: static decode} 460 990 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 1100 0 0 {name=Nnand6_n0 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l129 lab=therm6_b}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l130 lab=code5}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l131 lab=nand6_x0}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l132 lab=vss}
T {1 fin: static decode} 60 1090 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 1100 0 0 {name=Nnand6_n1 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l133 lab=nand6_x0}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l134 lab=code4}
C {devices/lab_pin.sym} 420 1130 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 420 1100 0 0 {name=l136 lab=vss}
T {1 fin: static decode} 460 1090 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1200 1000 0 0 {name=Ninv6_p model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l137 lab=therm6}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l138 lab=therm6_b}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l140 lab=vdd}
T {1 fin: static decode} 1260 990 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1200 1100 0 0 {name=Ninv6_n model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l141 lab=therm6}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l142 lab=therm6_b}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l144 lab=vss}
T {1 fin: static decode} 1260 1090 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 1300 0 0 {name=Nnand7_p0 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l145 lab=therm7_b}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l146 lab=code5}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l148 lab=vdd}
T {1 fin: static decode} 60 1290 0 0 0.2 0.2 {}
C {devices/pfet.sym} 400 1300 0 0 {name=Nnand7_p1 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 1270 0 0 {name=l149 lab=therm7_b}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l150 lab=code4}
C {devices/lab_pin.sym} 420 1330 0 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 420 1300 0 0 {name=l152 lab=vdd}
T {1 fin: static decode} 460 1290 0 0 0.2 0.2 {}
C {devices/pfet.sym} 800 1300 0 0 {name=Nnand7_p2 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 1270 0 0 {name=l153 lab=therm7_b}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l154 lab=code3}
C {devices/lab_pin.sym} 820 1330 0 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l156 lab=vdd}
T {1 fin: static decode} 860 1290 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 1400 0 0 {name=Nnand7_n0 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l157 lab=therm7_b}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l158 lab=code5}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l159 lab=nand7_x0}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l160 lab=vss}
T {1 fin: static decode} 60 1390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 1400 0 0 {name=Nnand7_n1 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l161 lab=nand7_x0}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l162 lab=code4}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l163 lab=nand7_x1}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l164 lab=vss}
T {1 fin: static decode} 460 1390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 800 1400 0 0 {name=Nnand7_n2 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l165 lab=nand7_x1}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l166 lab=code3}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l168 lab=vss}
T {1 fin: static decode} 860 1390 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1200 1300 0 0 {name=Ninv7_p model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l169 lab=therm7}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l170 lab=therm7_b}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l172 lab=vdd}
T {1 fin: static decode} 1260 1290 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1200 1400 0 0 {name=Ninv7_n model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 1370 0 0 {name=l173 lab=therm7}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l174 lab=therm7_b}
C {devices/lab_pin.sym} 1220 1430 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l176 lab=vss}
T {1 fin: static decode} 1260 1390 0 0 0.2 0.2 {}
T {source core, sinks from the pmos diode} 2000 -300 0 0 0.3 0.3 {}
C {devices/nfet.sym} 2000 -200 0 0 {name=Nsrc_sw0 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 2020 -230 0 0 {name=l177 lab=vb_source}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l178 lab=therm1}
C {devices/lab_pin.sym} 2020 -170 0 0 {name=l179 lab=src_seg0}
C {devices/lab_pin.sym} 2020 -200 0 0 {name=l180 lab=vss}
T {4 fins: switch, under 20 mV at full current} 2060 -210 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2000 -50 0 0 {name=Nsrc_unit0 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 2020 -80 0 0 {name=l181 lab=src_seg0}
C {devices/lab_pin.sym} 1980 -50 0 0 {name=l182 lab=vb_dac}
C {devices/lab_pin.sym} 2020 -20 0 0 {name=l183 lab=src_deg0}
C {devices/lab_pin.sym} 2020 -50 0 0 {name=l184 lab=vss}
T {16 fins: segment of 8 lsb, 2 fins per lsb} 2060 -60 0 0 0.2 0.2 {}
C {devices/res.sym} 2000 100 0 0 {name=Rsrc_unit0 value=1.375k}
C {devices/lab_pin.sym} 2000 70 0 0 {name=l185 lab=src_deg0}
C {devices/lab_pin.sym} 2000 130 0 0 {name=l186 lab=vss}
T {1.375k: 11k per lsb, 7 % per lsb from mismatch} 2040 90 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2600 -200 0 0 {name=Nsrc_sw1 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 2620 -230 0 0 {name=l187 lab=vb_source}
C {devices/lab_pin.sym} 2580 -200 0 0 {name=l188 lab=therm2}
C {devices/lab_pin.sym} 2620 -170 0 0 {name=l189 lab=src_seg1}
C {devices/lab_pin.sym} 2620 -200 0 0 {name=l190 lab=vss}
T {4 fins: switch, under 20 mV at full current} 2660 -210 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2600 -50 0 0 {name=Nsrc_unit1 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 2620 -80 0 0 {name=l191 lab=src_seg1}
C {devices/lab_pin.sym} 2580 -50 0 0 {name=l192 lab=vb_dac}
C {devices/lab_pin.sym} 2620 -20 0 0 {name=l193 lab=src_deg1}
C {devices/lab_pin.sym} 2620 -50 0 0 {name=l194 lab=vss}
T {16 fins: segment of 8 lsb, 2 fins per lsb} 2660 -60 0 0 0.2 0.2 {}
C {devices/res.sym} 2600 100 0 0 {name=Rsrc_unit1 value=1.375k}
C {devices/lab_pin.sym} 2600 70 0 0 {name=l195 lab=src_deg1}
C {devices/lab_pin.sym} 2600 130 0 0 {name=l196 lab=vss}
T {1.375k: 11k per lsb, 7 % per lsb from mismatch} 2640 90 0 0 0.2 0.2 {}
C {devices/nfet.sym} 3200 -200 0 0 {name=Nsrc_sw2 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 3220 -230 0 0 {name=l197 lab=vb_source}
C {devices/lab_pin.sym} 3180 -200 0 0 {name=l198 lab=therm3}
C {devices/lab_pin.sym} 3220 -170 0 0 {name=l199 lab=src_seg2}
C {devices/lab_pin.sym} 3220 -200 0 0 {name=l200 lab=vss}
T {4 fins: switch, under 20 mV at full current} 3260 -210 0 0 0.2 0.2 {}
C {devices/nfet.sym} 3200 -50 0 0 {name=Nsrc_unit2 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 3220 -80 0 0 {name=l201 lab=src_seg2}
C {devices/lab_pin.sym} 3180 -50 0 0 {name=l202 lab=vb_dac}
C {devices/lab_pin.sym} 3220 -20 0 0 {name=l203 lab=src_deg2}
C {devices/lab_pin.sym} 3220 -50 0 0 {name=l204 lab=vss}
T {16 fins: segment of 8 lsb, 2 fins per lsb} 3260 -60 0 0 0.2 0.2 {}
C {devices/res.sym} 3200 100 0 0 {name=Rsrc_unit2 value=1.375k}
C {devices/lab_pin.sym} 3200 70 0 0 {name=l205 lab=src_deg2}
C {devices/lab_pin.sym} 3200 130 0 0 {name=l206 lab=vss}
T {1.375k: 11k per lsb, 7 % per lsb from mismatch} 3240 90 0 0 0.2 0.2 {}
C {devices/nfet.sym} 3800 -200 0 0 {name=Nsrc_sw3 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 3820 -230 0 0 {name=l207 lab=vb_source}
C {devices/lab_pin.sym} 3780 -200 0 0 {name=l208 lab=code5}
C {devices/lab_pin.sym} 3820 -170 0 0 {name=l209 lab=src_seg3}
C {devices/lab_pin.sym} 3820 -200 0 0 {name=l210 lab=vss}
T {4 fins: switch, under 20 mV at full current} 3860 -210 0 0 0.2 0.2 {}
C {devices/nfet.sym} 3800 -50 0 0 {name=Nsrc_unit3 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 3820 -80 0 0 {name=l211 lab=src_seg3}
C {devices/lab_pin.sym} 3780 -50 0 0 {name=l212 lab=vb_dac}
C {devices/lab_pin.sym} 3820 -20 0 0 {name=l213 lab=src_deg3}
C {devices/lab_pin.sym} 3820 -50 0 0 {name=l214 lab=vss}
T {16 fins: segment of 8 lsb, 2 fins per lsb} 3860 -60 0 0 0.2 0.2 {}
C {devices/res.sym} 3800 100 0 0 {name=Rsrc_unit3 value=1.375k}
C {devices/lab_pin.sym} 3800 70 0 0 {name=l215 lab=src_deg3}
C {devices/lab_pin.sym} 3800 130 0 0 {name=l216 lab=vss}
T {1.375k: 11k per lsb, 7 % per lsb from mismatch} 3840 90 0 0 0.2 0.2 {}
C {devices/nfet.sym} 4400 -200 0 0 {name=Nsrc_sw4 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 4420 -230 0 0 {name=l217 lab=vb_source}
C {devices/lab_pin.sym} 4380 -200 0 0 {name=l218 lab=therm5}
C {devices/lab_pin.sym} 4420 -170 0 0 {name=l219 lab=src_seg4}
C {devices/lab_pin.sym} 4420 -200 0 0 {name=l220 lab=vss}
T {4 fins: switch, under 20 mV at full current} 4460 -210 0 0 0.2 0.2 {}
C {devices/nfet.sym} 4400 -50 0 0 {name=Nsrc_unit4 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 4420 -80 0 0 {name=l221 lab=src_seg4}
C {devices/lab_pin.sym} 4380 -50 0 0 {name=l222 lab=vb_dac}
C {devices/lab_pin.sym} 4420 -20 0 0 {name=l223 lab=src_deg4}
C {devices/lab_pin.sym} 4420 -50 0 0 {name=l224 lab=vss}
T {16 fins: segment of 8 lsb, 2 fins per lsb} 4460 -60 0 0 0.2 0.2 {}
C {devices/res.sym} 4400 100 0 0 {name=Rsrc_unit4 value=1.375k}
C {devices/lab_pin.sym} 4400 70 0 0 {name=l225 lab=src_deg4}
C {devices/lab_pin.sym} 4400 130 0 0 {name=l226 lab=vss}
T {1.375k: 11k per lsb, 7 % per lsb from mismatch} 4440 90 0 0 0.2 0.2 {}
C {devices/nfet.sym} 5000 -200 0 0 {name=Nsrc_sw5 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 5020 -230 0 0 {name=l227 lab=vb_source}
C {devices/lab_pin.sym} 4980 -200 0 0 {name=l228 lab=therm6}
C {devices/lab_pin.sym} 5020 -170 0 0 {name=l229 lab=src_seg5}
C {devices/lab_pin.sym} 5020 -200 0 0 {name=l230 lab=vss}
T {4 fins: switch, under 20 mV at full current} 5060 -210 0 0 0.2 0.2 {}
C {devices/nfet.sym} 5000 -50 0 0 {name=Nsrc_unit5 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 5020 -80 0 0 {name=l231 lab=src_seg5}
C {devices/lab_pin.sym} 4980 -50 0 0 {name=l232 lab=vb_dac}
C {devices/lab_pin.sym} 5020 -20 0 0 {name=l233 lab=src_deg5}
C {devices/lab_pin.sym} 5020 -50 0 0 {name=l234 lab=vss}
T {16 fins: segment of 8 lsb, 2 fins per lsb} 5060 -60 0 0 0.2 0.2 {}
C {devices/res.sym} 5000 100 0 0 {name=Rsrc_unit5 value=1.375k}
C {devices/lab_pin.sym} 5000 70 0 0 {name=l235 lab=src_deg5}
C {devices/lab_pin.sym} 5000 130 0 0 {name=l236 lab=vss}
T {1.375k: 11k per lsb, 7 % per lsb from mismatch} 5040 90 0 0 0.2 0.2 {}
C {devices/nfet.sym} 5600 -200 0 0 {name=Nsrc_sw6 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 5620 -230 0 0 {name=l237 lab=vb_source}
C {devices/lab_pin.sym} 5580 -200 0 0 {name=l238 lab=therm7}
C {devices/lab_pin.sym} 5620 -170 0 0 {name=l239 lab=src_seg6}
C {devices/lab_pin.sym} 5620 -200 0 0 {name=l240 lab=vss}
T {4 fins: switch, under 20 mV at full current} 5660 -210 0 0 0.2 0.2 {}
C {devices/nfet.sym} 5600 -50 0 0 {name=Nsrc_unit6 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 5620 -80 0 0 {name=l241 lab=src_seg6}
C {devices/lab_pin.sym} 5580 -50 0 0 {name=l242 lab=vb_dac}
C {devices/lab_pin.sym} 5620 -20 0 0 {name=l243 lab=src_deg6}
C {devices/lab_pin.sym} 5620 -50 0 0 {name=l244 lab=vss}
T {16 fins: segment of 8 lsb, 2 fins per lsb} 5660 -60 0 0 0.2 0.2 {}
C {devices/res.sym} 5600 100 0 0 {name=Rsrc_unit6 value=1.375k}
C {devices/lab_pin.sym} 5600 70 0 0 {name=l245 lab=src_deg6}
C {devices/lab_pin.sym} 5600 130 0 0 {name=l246 lab=vss}
T {1.375k: 11k per lsb, 7 % per lsb from mismatch} 5640 90 0 0 0.2 0.2 {}
C {devices/nfet.sym} 6200 -200 0 0 {name=Nsrc_sw7 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 6220 -230 0 0 {name=l247 lab=vb_source}
C {devices/lab_pin.sym} 6180 -200 0 0 {name=l248 lab=code2}
C {devices/lab_pin.sym} 6220 -170 0 0 {name=l249 lab=src_seg7}
C {devices/lab_pin.sym} 6220 -200 0 0 {name=l250 lab=vss}
T {2 fins: switch, under 20 mV at full current} 6260 -210 0 0 0.2 0.2 {}
C {devices/nfet.sym} 6200 -50 0 0 {name=Nsrc_unit7 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 6220 -80 0 0 {name=l251 lab=src_seg7}
C {devices/lab_pin.sym} 6180 -50 0 0 {name=l252 lab=vb_dac}
C {devices/lab_pin.sym} 6220 -20 0 0 {name=l253 lab=src_deg7}
C {devices/lab_pin.sym} 6220 -50 0 0 {name=l254 lab=vss}
T {8 fins: 4 lsb, 2 fins per lsb} 6260 -60 0 0 0.2 0.2 {}
C {devices/res.sym} 6200 100 0 0 {name=Rsrc_unit7 value=2.75k}
C {devices/lab_pin.sym} 6200 70 0 0 {name=l255 lab=src_deg7}
C {devices/lab_pin.sym} 6200 130 0 0 {name=l256 lab=vss}
T {2.75k: 11k per lsb, 7 % per lsb from mismatch} 6240 90 0 0 0.2 0.2 {}
C {devices/nfet.sym} 6800 -200 0 0 {name=Nsrc_sw8 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 6820 -230 0 0 {name=l257 lab=vb_source}
C {devices/lab_pin.sym} 6780 -200 0 0 {name=l258 lab=code1}
C {devices/lab_pin.sym} 6820 -170 0 0 {name=l259 lab=src_seg8}
C {devices/lab_pin.sym} 6820 -200 0 0 {name=l260 lab=vss}
T {1 fin: switch, under 20 mV} 6860 -210 0 0 0.2 0.2 {}
C {devices/nfet.sym} 6800 -50 0 0 {name=Nsrc_unit8 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 6820 -80 0 0 {name=l261 lab=src_seg8}
C {devices/lab_pin.sym} 6780 -50 0 0 {name=l262 lab=vb_dac}
C {devices/lab_pin.sym} 6820 -20 0 0 {name=l263 lab=src_deg8}
C {devices/lab_pin.sym} 6820 -50 0 0 {name=l264 lab=vss}
T {4 fins: 2 lsb, 2 fins per lsb} 6860 -60 0 0 0.2 0.2 {}
C {devices/res.sym} 6800 100 0 0 {name=Rsrc_unit8 value=5.5k}
C {devices/lab_pin.sym} 6800 70 0 0 {name=l265 lab=src_deg8}
C {devices/lab_pin.sym} 6800 130 0 0 {name=l266 lab=vss}
T {5.5k: 11k per lsb, 7 % per lsb from mismatch} 6840 90 0 0 0.2 0.2 {}
C {devices/nfet.sym} 7400 -200 0 0 {name=Nsrc_sw9 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 7420 -230 0 0 {name=l267 lab=vb_source}
C {devices/lab_pin.sym} 7380 -200 0 0 {name=l268 lab=code0}
C {devices/lab_pin.sym} 7420 -170 0 0 {name=l269 lab=src_seg9}
C {devices/lab_pin.sym} 7420 -200 0 0 {name=l270 lab=vss}
T {1 fin: switch, under 20 mV} 7460 -210 0 0 0.2 0.2 {}
C {devices/nfet.sym} 7400 -50 0 0 {name=Nsrc_unit9 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 7420 -80 0 0 {name=l271 lab=src_seg9}
C {devices/lab_pin.sym} 7380 -50 0 0 {name=l272 lab=vb_dac}
C {devices/lab_pin.sym} 7420 -20 0 0 {name=l273 lab=src_deg9}
C {devices/lab_pin.sym} 7420 -50 0 0 {name=l274 lab=vss}
T {2 fins: 1 lsb, 2 fins per lsb} 7460 -60 0 0 0.2 0.2 {}
C {devices/res.sym} 7400 100 0 0 {name=Rsrc_unit9 value=11k}
C {devices/lab_pin.sym} 7400 70 0 0 {name=l275 lab=src_deg9}
C {devices/lab_pin.sym} 7400 130 0 0 {name=l276 lab=vss}
T {11k: 11k per lsb, 7 % per lsb from mismatch} 7440 90 0 0 0.2 0.2 {}
T {sink core, sinks from outp through Ncas} 2000 1500 0 0 0.3 0.3 {}
C {devices/nfet.sym} 2000 1600 0 0 {name=Nsnk_sw0 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 2020 1570 0 0 {name=l277 lab=isink}
C {devices/lab_pin.sym} 1980 1600 0 0 {name=l278 lab=therm1}
C {devices/lab_pin.sym} 2020 1630 0 0 {name=l279 lab=snk_seg0}
C {devices/lab_pin.sym} 2020 1600 0 0 {name=l280 lab=vss}
T {4 fins: switch, under 20 mV at full current} 2060 1590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2000 1750 0 0 {name=Nsnk_unit0 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 2020 1720 0 0 {name=l281 lab=snk_seg0}
C {devices/lab_pin.sym} 1980 1750 0 0 {name=l282 lab=vb_dac}
C {devices/lab_pin.sym} 2020 1780 0 0 {name=l283 lab=snk_deg0}
C {devices/lab_pin.sym} 2020 1750 0 0 {name=l284 lab=vss}
T {16 fins: segment of 8 lsb, 2 fins per lsb} 2060 1740 0 0 0.2 0.2 {}
C {devices/res.sym} 2000 1900 0 0 {name=Rsnk_unit0 value=1.375k}
C {devices/lab_pin.sym} 2000 1870 0 0 {name=l285 lab=snk_deg0}
C {devices/lab_pin.sym} 2000 1930 0 0 {name=l286 lab=vss}
T {1.375k: 11k per lsb, 7 % per lsb from mismatch} 2040 1890 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2600 1600 0 0 {name=Nsnk_sw1 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 2620 1570 0 0 {name=l287 lab=isink}
C {devices/lab_pin.sym} 2580 1600 0 0 {name=l288 lab=therm2}
C {devices/lab_pin.sym} 2620 1630 0 0 {name=l289 lab=snk_seg1}
C {devices/lab_pin.sym} 2620 1600 0 0 {name=l290 lab=vss}
T {4 fins: switch, under 20 mV at full current} 2660 1590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2600 1750 0 0 {name=Nsnk_unit1 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 2620 1720 0 0 {name=l291 lab=snk_seg1}
C {devices/lab_pin.sym} 2580 1750 0 0 {name=l292 lab=vb_dac}
C {devices/lab_pin.sym} 2620 1780 0 0 {name=l293 lab=snk_deg1}
C {devices/lab_pin.sym} 2620 1750 0 0 {name=l294 lab=vss}
T {16 fins: segment of 8 lsb, 2 fins per lsb} 2660 1740 0 0 0.2 0.2 {}
C {devices/res.sym} 2600 1900 0 0 {name=Rsnk_unit1 value=1.375k}
C {devices/lab_pin.sym} 2600 1870 0 0 {name=l295 lab=snk_deg1}
C {devices/lab_pin.sym} 2600 1930 0 0 {name=l296 lab=vss}
T {1.375k: 11k per lsb, 7 % per lsb from mismatch} 2640 1890 0 0 0.2 0.2 {}
C {devices/nfet.sym} 3200 1600 0 0 {name=Nsnk_sw2 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 3220 1570 0 0 {name=l297 lab=isink}
C {devices/lab_pin.sym} 3180 1600 0 0 {name=l298 lab=therm3}
C {devices/lab_pin.sym} 3220 1630 0 0 {name=l299 lab=snk_seg2}
C {devices/lab_pin.sym} 3220 1600 0 0 {name=l300 lab=vss}
T {4 fins: switch, under 20 mV at full current} 3260 1590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 3200 1750 0 0 {name=Nsnk_unit2 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 3220 1720 0 0 {name=l301 lab=snk_seg2}
C {devices/lab_pin.sym} 3180 1750 0 0 {name=l302 lab=vb_dac}
C {devices/lab_pin.sym} 3220 1780 0 0 {name=l303 lab=snk_deg2}
C {devices/lab_pin.sym} 3220 1750 0 0 {name=l304 lab=vss}
T {16 fins: segment of 8 lsb, 2 fins per lsb} 3260 1740 0 0 0.2 0.2 {}
C {devices/res.sym} 3200 1900 0 0 {name=Rsnk_unit2 value=1.375k}
C {devices/lab_pin.sym} 3200 1870 0 0 {name=l305 lab=snk_deg2}
C {devices/lab_pin.sym} 3200 1930 0 0 {name=l306 lab=vss}
T {1.375k: 11k per lsb, 7 % per lsb from mismatch} 3240 1890 0 0 0.2 0.2 {}
C {devices/nfet.sym} 3800 1600 0 0 {name=Nsnk_sw3 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 3820 1570 0 0 {name=l307 lab=isink}
C {devices/lab_pin.sym} 3780 1600 0 0 {name=l308 lab=code5}
C {devices/lab_pin.sym} 3820 1630 0 0 {name=l309 lab=snk_seg3}
C {devices/lab_pin.sym} 3820 1600 0 0 {name=l310 lab=vss}
T {4 fins: switch, under 20 mV at full current} 3860 1590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 3800 1750 0 0 {name=Nsnk_unit3 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 3820 1720 0 0 {name=l311 lab=snk_seg3}
C {devices/lab_pin.sym} 3780 1750 0 0 {name=l312 lab=vb_dac}
C {devices/lab_pin.sym} 3820 1780 0 0 {name=l313 lab=snk_deg3}
C {devices/lab_pin.sym} 3820 1750 0 0 {name=l314 lab=vss}
T {16 fins: segment of 8 lsb, 2 fins per lsb} 3860 1740 0 0 0.2 0.2 {}
C {devices/res.sym} 3800 1900 0 0 {name=Rsnk_unit3 value=1.375k}
C {devices/lab_pin.sym} 3800 1870 0 0 {name=l315 lab=snk_deg3}
C {devices/lab_pin.sym} 3800 1930 0 0 {name=l316 lab=vss}
T {1.375k: 11k per lsb, 7 % per lsb from mismatch} 3840 1890 0 0 0.2 0.2 {}
C {devices/nfet.sym} 4400 1600 0 0 {name=Nsnk_sw4 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 4420 1570 0 0 {name=l317 lab=isink}
C {devices/lab_pin.sym} 4380 1600 0 0 {name=l318 lab=therm5}
C {devices/lab_pin.sym} 4420 1630 0 0 {name=l319 lab=snk_seg4}
C {devices/lab_pin.sym} 4420 1600 0 0 {name=l320 lab=vss}
T {4 fins: switch, under 20 mV at full current} 4460 1590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 4400 1750 0 0 {name=Nsnk_unit4 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 4420 1720 0 0 {name=l321 lab=snk_seg4}
C {devices/lab_pin.sym} 4380 1750 0 0 {name=l322 lab=vb_dac}
C {devices/lab_pin.sym} 4420 1780 0 0 {name=l323 lab=snk_deg4}
C {devices/lab_pin.sym} 4420 1750 0 0 {name=l324 lab=vss}
T {16 fins: segment of 8 lsb, 2 fins per lsb} 4460 1740 0 0 0.2 0.2 {}
C {devices/res.sym} 4400 1900 0 0 {name=Rsnk_unit4 value=1.375k}
C {devices/lab_pin.sym} 4400 1870 0 0 {name=l325 lab=snk_deg4}
C {devices/lab_pin.sym} 4400 1930 0 0 {name=l326 lab=vss}
T {1.375k: 11k per lsb, 7 % per lsb from mismatch} 4440 1890 0 0 0.2 0.2 {}
C {devices/nfet.sym} 5000 1600 0 0 {name=Nsnk_sw5 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 5020 1570 0 0 {name=l327 lab=isink}
C {devices/lab_pin.sym} 4980 1600 0 0 {name=l328 lab=therm6}
C {devices/lab_pin.sym} 5020 1630 0 0 {name=l329 lab=snk_seg5}
C {devices/lab_pin.sym} 5020 1600 0 0 {name=l330 lab=vss}
T {4 fins: switch, under 20 mV at full current} 5060 1590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 5000 1750 0 0 {name=Nsnk_unit5 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 5020 1720 0 0 {name=l331 lab=snk_seg5}
C {devices/lab_pin.sym} 4980 1750 0 0 {name=l332 lab=vb_dac}
C {devices/lab_pin.sym} 5020 1780 0 0 {name=l333 lab=snk_deg5}
C {devices/lab_pin.sym} 5020 1750 0 0 {name=l334 lab=vss}
T {16 fins: segment of 8 lsb, 2 fins per lsb} 5060 1740 0 0 0.2 0.2 {}
C {devices/res.sym} 5000 1900 0 0 {name=Rsnk_unit5 value=1.375k}
C {devices/lab_pin.sym} 5000 1870 0 0 {name=l335 lab=snk_deg5}
C {devices/lab_pin.sym} 5000 1930 0 0 {name=l336 lab=vss}
T {1.375k: 11k per lsb, 7 % per lsb from mismatch} 5040 1890 0 0 0.2 0.2 {}
C {devices/nfet.sym} 5600 1600 0 0 {name=Nsnk_sw6 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 5620 1570 0 0 {name=l337 lab=isink}
C {devices/lab_pin.sym} 5580 1600 0 0 {name=l338 lab=therm7}
C {devices/lab_pin.sym} 5620 1630 0 0 {name=l339 lab=snk_seg6}
C {devices/lab_pin.sym} 5620 1600 0 0 {name=l340 lab=vss}
T {4 fins: switch, under 20 mV at full current} 5660 1590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 5600 1750 0 0 {name=Nsnk_unit6 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 5620 1720 0 0 {name=l341 lab=snk_seg6}
C {devices/lab_pin.sym} 5580 1750 0 0 {name=l342 lab=vb_dac}
C {devices/lab_pin.sym} 5620 1780 0 0 {name=l343 lab=snk_deg6}
C {devices/lab_pin.sym} 5620 1750 0 0 {name=l344 lab=vss}
T {16 fins: segment of 8 lsb, 2 fins per lsb} 5660 1740 0 0 0.2 0.2 {}
C {devices/res.sym} 5600 1900 0 0 {name=Rsnk_unit6 value=1.375k}
C {devices/lab_pin.sym} 5600 1870 0 0 {name=l345 lab=snk_deg6}
C {devices/lab_pin.sym} 5600 1930 0 0 {name=l346 lab=vss}
T {1.375k: 11k per lsb, 7 % per lsb from mismatch} 5640 1890 0 0 0.2 0.2 {}
C {devices/nfet.sym} 6200 1600 0 0 {name=Nsnk_sw7 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 6220 1570 0 0 {name=l347 lab=isink}
C {devices/lab_pin.sym} 6180 1600 0 0 {name=l348 lab=code2}
C {devices/lab_pin.sym} 6220 1630 0 0 {name=l349 lab=snk_seg7}
C {devices/lab_pin.sym} 6220 1600 0 0 {name=l350 lab=vss}
T {2 fins: switch, under 20 mV at full current} 6260 1590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 6200 1750 0 0 {name=Nsnk_unit7 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 6220 1720 0 0 {name=l351 lab=snk_seg7}
C {devices/lab_pin.sym} 6180 1750 0 0 {name=l352 lab=vb_dac}
C {devices/lab_pin.sym} 6220 1780 0 0 {name=l353 lab=snk_deg7}
C {devices/lab_pin.sym} 6220 1750 0 0 {name=l354 lab=vss}
T {8 fins: 4 lsb, 2 fins per lsb} 6260 1740 0 0 0.2 0.2 {}
C {devices/res.sym} 6200 1900 0 0 {name=Rsnk_unit7 value=2.75k}
C {devices/lab_pin.sym} 6200 1870 0 0 {name=l355 lab=snk_deg7}
C {devices/lab_pin.sym} 6200 1930 0 0 {name=l356 lab=vss}
T {2.75k: 11k per lsb, 7 % per lsb from mismatch} 6240 1890 0 0 0.2 0.2 {}
C {devices/nfet.sym} 6800 1600 0 0 {name=Nsnk_sw8 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 6820 1570 0 0 {name=l357 lab=isink}
C {devices/lab_pin.sym} 6780 1600 0 0 {name=l358 lab=code1}
C {devices/lab_pin.sym} 6820 1630 0 0 {name=l359 lab=snk_seg8}
C {devices/lab_pin.sym} 6820 1600 0 0 {name=l360 lab=vss}
T {1 fin: switch, under 20 mV} 6860 1590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 6800 1750 0 0 {name=Nsnk_unit8 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 6820 1720 0 0 {name=l361 lab=snk_seg8}
C {devices/lab_pin.sym} 6780 1750 0 0 {name=l362 lab=vb_dac}
C {devices/lab_pin.sym} 6820 1780 0 0 {name=l363 lab=snk_deg8}
C {devices/lab_pin.sym} 6820 1750 0 0 {name=l364 lab=vss}
T {4 fins: 2 lsb, 2 fins per lsb} 6860 1740 0 0 0.2 0.2 {}
C {devices/res.sym} 6800 1900 0 0 {name=Rsnk_unit8 value=5.5k}
C {devices/lab_pin.sym} 6800 1870 0 0 {name=l365 lab=snk_deg8}
C {devices/lab_pin.sym} 6800 1930 0 0 {name=l366 lab=vss}
T {5.5k: 11k per lsb, 7 % per lsb from mismatch} 6840 1890 0 0 0.2 0.2 {}
C {devices/nfet.sym} 7400 1600 0 0 {name=Nsnk_sw9 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 7420 1570 0 0 {name=l367 lab=isink}
C {devices/lab_pin.sym} 7380 1600 0 0 {name=l368 lab=code0}
C {devices/lab_pin.sym} 7420 1630 0 0 {name=l369 lab=snk_seg9}
C {devices/lab_pin.sym} 7420 1600 0 0 {name=l370 lab=vss}
T {1 fin: switch, under 20 mV} 7460 1590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 7400 1750 0 0 {name=Nsnk_unit9 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 7420 1720 0 0 {name=l371 lab=snk_seg9}
C {devices/lab_pin.sym} 7380 1750 0 0 {name=l372 lab=vb_dac}
C {devices/lab_pin.sym} 7420 1780 0 0 {name=l373 lab=snk_deg9}
C {devices/lab_pin.sym} 7420 1750 0 0 {name=l374 lab=vss}
T {2 fins: 1 lsb, 2 fins per lsb} 7460 1740 0 0 0.2 0.2 {}
C {devices/res.sym} 7400 1900 0 0 {name=Rsnk_unit9 value=11k}
C {devices/lab_pin.sym} 7400 1870 0 0 {name=l375 lab=snk_deg9}
C {devices/lab_pin.sym} 7400 1930 0 0 {name=l376 lab=vss}
T {11k: 11k per lsb, 7 % per lsb from mismatch} 7440 1890 0 0 0.2 0.2 {}
T {pmos diode, replica of Nsource} 2000 3500 0 0 0.3 0.3 {}
C {devices/pfet.sym} 2000 3600 0 0 {name=Npdiode model=pmos_lvt nfin=80}
C {devices/lab_pin.sym} 2020 3570 0 0 {name=l377 lab=pdiode_drain}
C {devices/lab_pin.sym} 1980 3600 0 0 {name=l378 lab=vb_source}
C {devices/lab_pin.sym} 2020 3630 0 0 {name=l379 lab=vdd}
C {devices/lab_pin.sym} 2020 3600 0 0 {name=l380 lab=vdd}
T {80 fins: replica of Nsource in the error summer} 2060 3590 0 0 0.2 0.2 {}
C {devices/res.sym} 2000 3750 0 0 {name=Rpshift value=500}
C {devices/lab_pin.sym} 2000 3720 0 0 {name=l381 lab=pdiode_drain}
C {devices/lab_pin.sym} 2000 3780 0 0 {name=l382 lab=vb_source}
T {500 ohm: drain near the summer output common mode, as Nsource sees} 2040 3740 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=code5}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=code4}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=code3}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=code2}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=code1}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=code0}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=vb_dac}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=isink}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=vb_source}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vss}
