v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=s_n}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=r_n}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=q}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vss}
T {nand q} 0 -100 0 0 0.3 0.3 {}
C {devices/pfet.sym} 0 0 0 0 {name=Nq_pa model=pmos_lvt nfin=16}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=q}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=s_n}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {16 fins: q rises in 10 ps at tt into the tap pair, deser4 and route} 60 -10 0 0 0.2 0.2 {}
C {devices/pfet.sym} 400 0 0 0 {name=Nq_pb model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=q}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=qb}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {2 fins: holds q only} 460 -10 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 120 0 0 {name=Nq_nb model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 90 0 0 {name=l9 lab=q}
C {devices/lab_pin.sym} -20 120 0 0 {name=l10 lab=qb}
C {devices/lab_pin.sym} 20 150 0 0 {name=l11 lab=xq}
C {devices/lab_pin.sym} 20 120 0 0 {name=l12 lab=vss}
T {4 fins: holds q low} 60 110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 220 0 0 {name=Nq_na model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 190 0 0 {name=l13 lab=xq}
C {devices/lab_pin.sym} -20 220 0 0 {name=l14 lab=s_n}
C {devices/lab_pin.sym} 20 250 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 220 0 0 {name=l16 lab=vss}
T {4 fins: s_n at the bottom keeps its load independent of the state} 60 210 0 0 0.2 0.2 {}
T {nand qb} 800 -100 0 0 0.3 0.3 {}
C {devices/pfet.sym} 800 0 0 0 {name=Nqb_pa model=pmos_lvt nfin=16}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=qb}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=r_n}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
T {16 fins: matches Nq_pa} 860 -10 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1200 0 0 0 {name=Nqb_pb model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l21 lab=qb}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 lab=q}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 lab=vdd}
T {2 fins: holds qb only} 1260 -10 0 0 0.2 0.2 {}
C {devices/nfet.sym} 800 120 0 0 {name=Nqb_nb model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 820 90 0 0 {name=l25 lab=qb}
C {devices/lab_pin.sym} 780 120 0 0 {name=l26 lab=q}
C {devices/lab_pin.sym} 820 150 0 0 {name=l27 lab=xqb}
C {devices/lab_pin.sym} 820 120 0 0 {name=l28 lab=vss}
T {4 fins: holds qb low} 860 110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 800 220 0 0 {name=Nqb_na model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 820 190 0 0 {name=l29 lab=xqb}
C {devices/lab_pin.sym} 780 220 0 0 {name=l30 lab=r_n}
C {devices/lab_pin.sym} 820 250 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 820 220 0 0 {name=l32 lab=vss}
T {4 fins: matches Nq_na} 860 210 0 0 0.2 0.2 {}
T {direct pull-down} 0 340 0 0 0.3 0.3 {}
C {devices/pfet.sym} 0 440 0 0 {name=Ns_p model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 20 410 0 0 {name=l33 lab=s}
C {devices/lab_pin.sym} -20 440 0 0 {name=l34 lab=s_n}
C {devices/lab_pin.sym} 20 470 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 440 0 0 {name=l36 lab=vdd}
T {8 fins: fast enough to start qb falling with q rising} 60 430 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 560 0 0 {name=Ns_n model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 530 0 0 {name=l37 lab=s}
C {devices/lab_pin.sym} -20 560 0 0 {name=l38 lab=s_n}
C {devices/lab_pin.sym} 20 590 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 20 560 0 0 {name=l40 lab=vss}
T {4 fins: drives Nqb_d only} 60 550 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 500 0 0 {name=Nqb_d model=nmos_lvt nfin=24}
C {devices/lab_pin.sym} 420 470 0 0 {name=l41 lab=qb}
C {devices/lab_pin.sym} 380 500 0 0 {name=l42 lab=s}
C {devices/lab_pin.sym} 420 530 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 420 500 0 0 {name=l44 lab=vss}
T {24 fins: qb falls with q rising and releases the hold on q} 460 490 0 0 0.2 0.2 {}
C {devices/pfet.sym} 800 440 0 0 {name=Nr_p model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 820 410 0 0 {name=l45 lab=r}
C {devices/lab_pin.sym} 780 440 0 0 {name=l46 lab=r_n}
C {devices/lab_pin.sym} 820 470 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 820 440 0 0 {name=l48 lab=vdd}
T {8 fins: matches Ns_p} 860 430 0 0 0.2 0.2 {}
C {devices/nfet.sym} 800 560 0 0 {name=Nr_n model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 820 530 0 0 {name=l49 lab=r}
C {devices/lab_pin.sym} 780 560 0 0 {name=l50 lab=r_n}
C {devices/lab_pin.sym} 820 590 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 820 560 0 0 {name=l52 lab=vss}
T {4 fins: matches Ns_n} 860 550 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1200 500 0 0 {name=Nq_d model=nmos_lvt nfin=24}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l53 lab=q}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l54 lab=r}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l56 lab=vss}
T {24 fins: matches Nqb_d} 1260 490 0 0 0.2 0.2 {}
