v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {master and pmos mirror} 0 -100 0 0 0.3 0.3 {}
T {100 mv drop: master vds near the mirror vds} 120 -5 0 0 0.2 0.2 {}
T {2 fins: 10 ua per fin at 20 ua} 120 115 0 0 0.2 0.2 {}
T {2 fins: copies 20 ua to the pmos diode} 120 235 0 0 0.2 0.2 {}
T {100 mv drop: diode vsd near the source vsd} 120 355 0 0 0.2 0.2 {}
T {4 fins: 5 ua per fin keeps vsg and headroom low} 120 475 0 0 0.2 0.2 {}
T {4 fins, always on: same drop as an idle switch} 120 595 0 0 0.2 0.2 {}
T {tail references} 700 -100 0 0 0.3 0.3 {}
T {12 fins: idle cut, density of the diode switch} 820 -5 0 0 0.2 0.2 {}
T {12 fins: 60 ua} 820 115 0 0 0.2 0.2 {}
T {20 fins at 60 ua: 3 ua per fin, tails near 0.1 V vdsat} 820 235 0 0 0.2 0.2 {}
T {2 fins: grounds the line in idle} 820 355 0 0 0.2 0.2 {}
T {filters tail kickback, wake 8 ns at ss} 820 475 0 0 0.2 0.2 {}
T {12 fins: idle cut, density of the diode switch} 1520 -5 0 0 0.2 0.2 {}
T {12 fins: 60 ua} 1520 115 0 0 0.2 0.2 {}
T {20 fins at 60 ua: 3 ua per fin, tails near 0.1 V vdsat} 1520 235 0 0 0.2 0.2 {}
T {2 fins: grounds the line in idle} 1520 355 0 0 0.2 0.2 {}
T {filters tail kickback, wake 8 ns at ss} 1520 475 0 0 0.2 0.2 {}
T {8 fins: idle cut, density of the diode switch} 2220 -5 0 0 0.2 0.2 {}
T {8 fins: 40 ua} 2220 115 0 0 0.2 0.2 {}
T {4 fins at 40 ua: 10 ua per fin} 2220 235 0 0 0.2 0.2 {}
T {2 fins: grounds the line in idle} 2220 355 0 0 0.2 0.2 {}
T {same wake time at 40 ua} 2220 475 0 0 0.2 0.2 {}
T {input common mode} 0 700 0 0 0.3 0.3 {}
T {8.2k over 22k: vcm 75 mV under vdd at ss} 120 815 0 0 0.2 0.2 {}
T {22k: ctle tails keep 0.2 V of vds} 120 935 0 0 0.2 0.2 {}
T {1 fin at 10 ua: follows the reference vgs} 120 1055 0 0 0.2 0.2 {}
T {filters supply noise on vcm} 120 1175 0 0 0.2 0.2 {}
C {devices/res.sym} 0 0 0 0 {name=Rmaster value=5k}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=master_drain}
C {devices/nfet.sym} 0 120 0 0 {name=Nmaster model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 90 0 0 {name=l3 lab=master_drain}
C {devices/lab_pin.sym} -20 120 0 0 {name=l4 lab=iref}
C {devices/lab_pin.sym} 20 150 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 20 120 0 0 {name=l6 lab=vss}
C {devices/nfet.sym} 0 240 0 0 {name=Nmirror model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 210 0 0 {name=l7 lab=pgate}
C {devices/lab_pin.sym} -20 240 0 0 {name=l8 lab=iref}
C {devices/lab_pin.sym} 20 270 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 20 240 0 0 {name=l10 lab=vss}
C {devices/res.sym} 0 360 0 0 {name=Rpdiode value=5k}
C {devices/lab_pin.sym} 0 330 0 0 {name=l11 lab=pdiode_drain}
C {devices/lab_pin.sym} 0 390 0 0 {name=l12 lab=pgate}
C {devices/pfet.sym} 0 480 0 0 {name=Npdiode model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 450 0 0 {name=l13 lab=pdiode_drain}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 lab=pgate}
C {devices/lab_pin.sym} 20 510 0 0 {name=l15 lab=pdiode_src}
C {devices/lab_pin.sym} 20 480 0 0 {name=l16 lab=vdd}
C {devices/pfet.sym} 0 600 0 0 {name=Npdiode_on model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 570 0 0 {name=l17 lab=pdiode_src}
C {devices/lab_pin.sym} -20 600 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 20 630 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 0 {name=l20 lab=vdd}
C {devices/pfet.sym} 700 0 0 0 {name=Nidle_ctle model=pmos_lvt nfin=12}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l21 lab=ctle_src}
C {devices/lab_pin.sym} 680 0 0 0 {name=l22 lab=idle}
C {devices/lab_pin.sym} 720 30 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 720 0 0 0 {name=l24 lab=vdd}
C {devices/pfet.sym} 700 120 0 0 {name=Nsrc_ctle model=pmos_lvt nfin=12}
C {devices/lab_pin.sym} 720 90 0 0 {name=l25 lab=vb_ctle}
C {devices/lab_pin.sym} 680 120 0 0 {name=l26 lab=pgate}
C {devices/lab_pin.sym} 720 150 0 0 {name=l27 lab=ctle_src}
C {devices/lab_pin.sym} 720 120 0 0 {name=l28 lab=vdd}
C {devices/nfet.sym} 700 240 0 0 {name=Nref_ctle model=nmos_lvt nfin=20}
C {devices/lab_pin.sym} 720 210 0 0 {name=l29 lab=vb_ctle}
C {devices/lab_pin.sym} 680 240 0 0 {name=l30 lab=vb_ctle}
C {devices/lab_pin.sym} 720 270 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 720 240 0 0 {name=l32 lab=vss}
C {devices/nfet.sym} 700 360 0 0 {name=Noff_ctle model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 720 330 0 0 {name=l33 lab=vb_ctle}
C {devices/lab_pin.sym} 680 360 0 0 {name=l34 lab=idle}
C {devices/lab_pin.sym} 720 390 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 720 360 0 0 {name=l36 lab=vss}
C {devices/cap.sym} 700 480 0 0 {name=Cvb_ctle value=0.5p}
C {devices/lab_pin.sym} 700 450 0 0 {name=l37 lab=vb_ctle}
C {devices/lab_pin.sym} 700 510 0 0 {name=l38 lab=vss}
C {devices/pfet.sym} 1400 0 0 0 {name=Nidle_sum model=pmos_lvt nfin=12}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l39 lab=sum_src}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l40 lab=idle}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l42 lab=vdd}
C {devices/pfet.sym} 1400 120 0 0 {name=Nsrc_sum model=pmos_lvt nfin=12}
C {devices/lab_pin.sym} 1420 90 0 0 {name=l43 lab=vb_sum}
C {devices/lab_pin.sym} 1380 120 0 0 {name=l44 lab=pgate}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l45 lab=sum_src}
C {devices/lab_pin.sym} 1420 120 0 0 {name=l46 lab=vdd}
C {devices/nfet.sym} 1400 240 0 0 {name=Nref_sum model=nmos_lvt nfin=20}
C {devices/lab_pin.sym} 1420 210 0 0 {name=l47 lab=vb_sum}
C {devices/lab_pin.sym} 1380 240 0 0 {name=l48 lab=vb_sum}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1420 240 0 0 {name=l50 lab=vss}
C {devices/nfet.sym} 1400 360 0 0 {name=Noff_sum model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l51 lab=vb_sum}
C {devices/lab_pin.sym} 1380 360 0 0 {name=l52 lab=idle}
C {devices/lab_pin.sym} 1420 390 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1420 360 0 0 {name=l54 lab=vss}
C {devices/cap.sym} 1400 480 0 0 {name=Cvb_sum value=0.5p}
C {devices/lab_pin.sym} 1400 450 0 0 {name=l55 lab=vb_sum}
C {devices/lab_pin.sym} 1400 510 0 0 {name=l56 lab=vss}
C {devices/pfet.sym} 2100 0 0 0 {name=Nidle_dac model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l57 lab=dac_src}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l58 lab=idle}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l60 lab=vdd}
C {devices/pfet.sym} 2100 120 0 0 {name=Nsrc_dac model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 2120 90 0 0 {name=l61 lab=vb_dac}
C {devices/lab_pin.sym} 2080 120 0 0 {name=l62 lab=pgate}
C {devices/lab_pin.sym} 2120 150 0 0 {name=l63 lab=dac_src}
C {devices/lab_pin.sym} 2120 120 0 0 {name=l64 lab=vdd}
C {devices/nfet.sym} 2100 240 0 0 {name=Nref_dac model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 2120 210 0 0 {name=l65 lab=vb_dac}
C {devices/lab_pin.sym} 2080 240 0 0 {name=l66 lab=vb_dac}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2120 240 0 0 {name=l68 lab=vss}
C {devices/nfet.sym} 2100 360 0 0 {name=Noff_dac model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l69 lab=vb_dac}
C {devices/lab_pin.sym} 2080 360 0 0 {name=l70 lab=idle}
C {devices/lab_pin.sym} 2120 390 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2120 360 0 0 {name=l72 lab=vss}
C {devices/cap.sym} 2100 480 0 0 {name=Cvb_dac value=0.35p}
C {devices/lab_pin.sym} 2100 450 0 0 {name=l73 lab=vb_dac}
C {devices/lab_pin.sym} 2100 510 0 0 {name=l74 lab=vss}
C {devices/res.sym} 0 820 0 0 {name=Rcm_top value=8.2k}
C {devices/lab_pin.sym} 0 790 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 0 850 0 0 {name=l76 lab=vcm}
C {devices/res.sym} 0 940 0 0 {name=Rcm_bot value=22k}
C {devices/lab_pin.sym} 0 910 0 0 {name=l77 lab=vcm}
C {devices/lab_pin.sym} 0 970 0 0 {name=l78 lab=cm_diode}
C {devices/nfet.sym} 0 1060 0 0 {name=Ncm_diode model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l79 lab=cm_diode}
C {devices/lab_pin.sym} -20 1060 0 0 {name=l80 lab=cm_diode}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 20 1060 0 0 {name=l82 lab=vss}
C {devices/cap.sym} 0 1180 0 0 {name=Cvcm value=2p}
C {devices/lab_pin.sym} 0 1150 0 0 {name=l83 lab=vcm}
C {devices/lab_pin.sym} 0 1210 0 0 {name=l84 lab=vss}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=idle}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=vcm}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=vb_ctle}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=vb_sum}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=vb_dac}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {devices/cap.sym} -200 120 0 0 {name=Ciref value=20f}
C {devices/lab_pin.sym} -200 90 0 0 {name=l200 lab=iref}
C {devices/lab_pin.sym} -200 150 0 0 {name=l201 lab=vss}
T {20 fF: filters the master gate, where long transient steps failed} -180 110 0 0 0.2 0.2 {}
