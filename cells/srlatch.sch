v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nand q} 0 -80 0 0 0.3 0.3 {}
T {nand qb} 400 -80 0 0 0.3 0.3 {}
T {3-fin pull-ups, 4-fin stacked pull-downs: balanced edges into the tap pair and deser4} 0 -120 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 0 0 0 {name=Nq_pa model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=q}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=s_n}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {devices/pfet.sym} 160 0 0 0 {name=Nq_pb model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 180 -30 0 0 {name=l5 lab=q}
C {devices/lab_pin.sym} 140 0 0 0 {name=l6 lab=qb}
C {devices/lab_pin.sym} 180 30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l8 lab=vdd}
C {devices/nfet.sym} 0 120 0 0 {name=Nq_na model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 90 0 0 {name=l9 lab=q}
C {devices/lab_pin.sym} -20 120 0 0 {name=l10 lab=s_n}
C {devices/lab_pin.sym} 20 150 0 0 {name=l11 lab=xq}
C {devices/lab_pin.sym} 20 120 0 0 {name=l12 lab=vss}
C {devices/nfet.sym} 0 220 0 0 {name=Nq_nb model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 190 0 0 {name=l13 lab=xq}
C {devices/lab_pin.sym} -20 220 0 0 {name=l14 lab=qb}
C {devices/lab_pin.sym} 20 250 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 220 0 0 {name=l16 lab=vss}
C {devices/pfet.sym} 400 0 0 0 {name=Nqb_pa model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l17 lab=qb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 lab=r_n}
C {devices/lab_pin.sym} 420 30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l20 lab=vdd}
C {devices/pfet.sym} 560 0 0 0 {name=Nqb_pb model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 580 -30 0 0 {name=l21 lab=qb}
C {devices/lab_pin.sym} 540 0 0 0 {name=l22 lab=q}
C {devices/lab_pin.sym} 580 30 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l24 lab=vdd}
C {devices/nfet.sym} 400 120 0 0 {name=Nqb_na model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 420 90 0 0 {name=l25 lab=qb}
C {devices/lab_pin.sym} 380 120 0 0 {name=l26 lab=r_n}
C {devices/lab_pin.sym} 420 150 0 0 {name=l27 lab=xqb}
C {devices/lab_pin.sym} 420 120 0 0 {name=l28 lab=vss}
C {devices/nfet.sym} 400 220 0 0 {name=Nqb_nb model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 420 190 0 0 {name=l29 lab=xqb}
C {devices/lab_pin.sym} 380 220 0 0 {name=l30 lab=q}
C {devices/lab_pin.sym} 420 250 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 420 220 0 0 {name=l32 lab=vss}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=s_n}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=r_n}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=q}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=vss}
