v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {therm k is high when code5 to code3 count k or more} 0 -300 0 0 0.3 0.3 {}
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
C {devices/pfet.sym} 0 700 0 0 {name=Ninv4a_p model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 670 0 0 {name=l89 lab=therm4_b}
C {devices/lab_pin.sym} -20 700 0 0 {name=l90 lab=code5}
C {devices/lab_pin.sym} 20 730 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 20 700 0 0 {name=l92 lab=vdd}
T {1 fin: static decode} 60 690 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 800 0 0 {name=Ninv4a_n model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 770 0 0 {name=l93 lab=therm4_b}
C {devices/lab_pin.sym} -20 800 0 0 {name=l94 lab=code5}
C {devices/lab_pin.sym} 20 830 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l96 lab=vss}
T {1 fin: static decode} 60 790 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1200 700 0 0 {name=Ninv4_p model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l97 lab=therm4}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l98 lab=therm4_b}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l100 lab=vdd}
T {1 fin: static decode} 1260 690 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1200 800 0 0 {name=Ninv4_n model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l101 lab=therm4}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l102 lab=therm4_b}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l104 lab=vss}
T {1 fin: static decode} 1260 790 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 1100 0 0 {name=Noai5_n0 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l105 lab=therm5_b}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l106 lab=code5}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l107 lab=oai5_x}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l108 lab=vss}
T {1 fin: static decode} 60 1090 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 1100 0 0 {name=Noai5_n1 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l109 lab=oai5_x}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l110 lab=code4}
C {devices/lab_pin.sym} 420 1130 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 420 1100 0 0 {name=l112 lab=vss}
T {1 fin: static decode} 460 1090 0 0 0.2 0.2 {}
C {devices/nfet.sym} 800 1100 0 0 {name=Noai5_n2 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l113 lab=oai5_x}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l114 lab=code3}
C {devices/lab_pin.sym} 820 1130 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l116 lab=vss}
T {1 fin: static decode} 860 1090 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 1000 0 0 {name=Noai5_p0 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 970 0 0 {name=l117 lab=therm5_b}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l118 lab=code5}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l120 lab=vdd}
T {1 fin: static decode} 60 990 0 0 0.2 0.2 {}
C {devices/pfet.sym} 400 1000 0 0 {name=Noai5_p1 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 970 0 0 {name=l121 lab=oai5_y}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l122 lab=code4}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l124 lab=vdd}
T {1 fin: static decode} 460 990 0 0 0.2 0.2 {}
C {devices/pfet.sym} 800 1000 0 0 {name=Noai5_p2 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 970 0 0 {name=l125 lab=therm5_b}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l126 lab=code3}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l127 lab=oai5_y}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l128 lab=vdd}
T {1 fin: static decode} 860 990 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1200 1000 0 0 {name=Ninv5_p model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l129 lab=therm5}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l130 lab=therm5_b}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l132 lab=vdd}
T {1 fin: static decode} 1260 990 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1200 1100 0 0 {name=Ninv5_n model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l133 lab=therm5}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l134 lab=therm5_b}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l136 lab=vss}
T {1 fin: static decode} 1260 1090 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 1300 0 0 {name=Nnand6_p0 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l137 lab=therm6_b}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l138 lab=code5}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l140 lab=vdd}
T {1 fin: static decode} 60 1290 0 0 0.2 0.2 {}
C {devices/pfet.sym} 400 1300 0 0 {name=Nnand6_p1 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 1270 0 0 {name=l141 lab=therm6_b}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l142 lab=code4}
C {devices/lab_pin.sym} 420 1330 0 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 420 1300 0 0 {name=l144 lab=vdd}
T {1 fin: static decode} 460 1290 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 1400 0 0 {name=Nnand6_n0 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l145 lab=therm6_b}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l146 lab=code5}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l147 lab=nand6_x0}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l148 lab=vss}
T {1 fin: static decode} 60 1390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 1400 0 0 {name=Nnand6_n1 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l149 lab=nand6_x0}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l150 lab=code4}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l152 lab=vss}
T {1 fin: static decode} 460 1390 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1200 1300 0 0 {name=Ninv6_p model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l153 lab=therm6}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l154 lab=therm6_b}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l156 lab=vdd}
T {1 fin: static decode} 1260 1290 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1200 1400 0 0 {name=Ninv6_n model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 1370 0 0 {name=l157 lab=therm6}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l158 lab=therm6_b}
C {devices/lab_pin.sym} 1220 1430 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l160 lab=vss}
T {1 fin: static decode} 1260 1390 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 1600 0 0 {name=Nnand7_p0 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l161 lab=therm7_b}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l162 lab=code5}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l164 lab=vdd}
T {1 fin: static decode} 60 1590 0 0 0.2 0.2 {}
C {devices/pfet.sym} 400 1600 0 0 {name=Nnand7_p1 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l165 lab=therm7_b}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l166 lab=code4}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l168 lab=vdd}
T {1 fin: static decode} 460 1590 0 0 0.2 0.2 {}
C {devices/pfet.sym} 800 1600 0 0 {name=Nnand7_p2 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l169 lab=therm7_b}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l170 lab=code3}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l172 lab=vdd}
T {1 fin: static decode} 860 1590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 1700 0 0 {name=Nnand7_n0 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 1670 0 0 {name=l173 lab=therm7_b}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l174 lab=code5}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l175 lab=nand7_x0}
C {devices/lab_pin.sym} 20 1700 0 0 {name=l176 lab=vss}
T {1 fin: static decode} 60 1690 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 1700 0 0 {name=Nnand7_n1 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 1670 0 0 {name=l177 lab=nand7_x0}
C {devices/lab_pin.sym} 380 1700 0 0 {name=l178 lab=code4}
C {devices/lab_pin.sym} 420 1730 0 0 {name=l179 lab=nand7_x1}
C {devices/lab_pin.sym} 420 1700 0 0 {name=l180 lab=vss}
T {1 fin: static decode} 460 1690 0 0 0.2 0.2 {}
C {devices/nfet.sym} 800 1700 0 0 {name=Nnand7_n2 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 1670 0 0 {name=l181 lab=nand7_x1}
C {devices/lab_pin.sym} 780 1700 0 0 {name=l182 lab=code3}
C {devices/lab_pin.sym} 820 1730 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 820 1700 0 0 {name=l184 lab=vss}
T {1 fin: static decode} 860 1690 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1200 1600 0 0 {name=Ninv7_p model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l185 lab=therm7}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l186 lab=therm7_b}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l188 lab=vdd}
T {1 fin: static decode} 1260 1590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1200 1700 0 0 {name=Ninv7_n model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 1670 0 0 {name=l189 lab=therm7}
C {devices/lab_pin.sym} 1180 1700 0 0 {name=l190 lab=therm7_b}
C {devices/lab_pin.sym} 1220 1730 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1220 1700 0 0 {name=l192 lab=vss}
T {1 fin: static decode} 1260 1690 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=code5}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=code4}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=code3}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=therm7}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=therm6}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=therm5}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=therm4}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=therm3}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=therm2}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=therm1}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=vss}
