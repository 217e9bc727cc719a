v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=outp}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=outn}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=vss}
T {precharge and latch} 0 -440 0 0 0.3 0.3 {}
C {devices/pfet.sym} 0 -360 0 0 {name=Nron model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 20 -390 0 0 {name=l1 lab=outn}
C {devices/lab_pin.sym} -20 -360 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -360 0 0 {name=l4 lab=vdd}
T {8 fins: outn back to vdd in the low clk half through the SR latch input load} 60 -370 0 0 0.2 0.2 {}
C {devices/pfet.sym} 400 -360 0 0 {name=Nrop model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 420 -390 0 0 {name=l5 lab=outp}
C {devices/lab_pin.sym} 380 -360 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 420 -360 0 0 {name=l8 lab=vdd}
T {8 fins: matches Nron} 460 -370 0 0 0.2 0.2 {}
C {devices/pfet.sym} 800 -360 0 0 {name=Nlpn model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 820 -390 0 0 {name=l9 lab=outn}
C {devices/lab_pin.sym} 780 -360 0 0 {name=l10 lab=outp}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 820 -360 0 0 {name=l12 lab=vdd}
T {8 fins: keeps the winning side's dip short} 860 -370 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1200 -360 0 0 {name=Nlpp model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 1220 -390 0 0 {name=l13 lab=outp}
C {devices/lab_pin.sym} 1180 -360 0 0 {name=l14 lab=outn}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1220 -360 0 0 {name=l16 lab=vdd}
T {8 fins: matches Nlpn} 1260 -370 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 -200 0 0 {name=Nlnn model=nmos_lvt nfin=24}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l17 lab=outn}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l18 lab=outp}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l19 lab=dn}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l20 lab=vss}
T {24 fins: latch offset 1.2 mV referred to input} 60 -210 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 -200 0 0 {name=Nlnp model=nmos_lvt nfin=24}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l21 lab=outp}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l22 lab=outn}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l23 lab=dp}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l24 lab=vss}
T {24 fins: matches Nlnn} 460 -210 0 0 0.2 0.2 {}
C {devices/pfet.sym} 800 -200 0 0 {name=Nrdn model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l25 lab=dn}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l26 lab=clk}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l28 lab=vdd}
T {8 fins: recharges dn from ground against the input pair drain within the low clk half} 860 -210 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1200 -200 0 0 {name=Nrdp model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l29 lab=dp}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l32 lab=vdd}
T {8 fins: matches Nrdn} 1260 -210 0 0 0.2 0.2 {}
T {input pair and tail} 0 -80 0 0 0.3 0.3 {}
C {devices/nfet.sym} 0 0 0 0 {name=Ninp model=nmos_lvt nfin=96}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l33 lab=dn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l34 lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l35 lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l36 lab=vss}
T {96 fins: pair offset 2.2 mV, the largest share} 60 -10 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 0 0 0 {name=Ninn model=nmos_lvt nfin=96}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l37 lab=dp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l38 lab=inn}
C {devices/lab_pin.sym} 420 30 0 0 {name=l39 lab=tail}
C {devices/lab_pin.sym} 420 0 0 0 {name=l40 lab=vss}
T {96 fins: matches Ninp} 460 -10 0 0 0.2 0.2 {}
C {devices/nfet.sym} 200 160 0 0 {name=Ntail model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 220 130 0 0 {name=l41 lab=tail}
C {devices/lab_pin.sym} 180 160 0 0 {name=l42 lab=clk}
C {devices/lab_pin.sym} 220 190 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 220 160 0 0 {name=l44 lab=vss}
T {16 fins: long integration cuts the latch offset} 260 150 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1600 -360 0 0 {name=Neqo model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 1620 -390 0 0 {name=l45 lab=outp}
C {devices/lab_pin.sym} 1580 -360 0 0 {name=l46 lab=clk}
C {devices/lab_pin.sym} 1620 -330 0 0 {name=l47 lab=outn}
C {devices/lab_pin.sym} 1620 -360 0 0 {name=l48 lab=vdd}
T {8 fins: equalises the outputs, so a decision of either sign leaves no difference at the next edge} 1660 -370 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1600 -200 0 0 {name=Neqd model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l49 lab=dp}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l50 lab=clk}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l51 lab=dn}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l52 lab=vdd}
T {8 fins: equalises dn and dp, the larger nodes, whose reset is the slower} 1660 -210 0 0 0.2 0.2 {}
