v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {source core, sinks from the pmos diode} 2000 -300 0 0 0.3 0.3 {}
C {devices/nfet.sym} 2000 -200 0 0 {name=Nsrc_sw0 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 2020 -230 0 0 {name=l1 lab=vb_source}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l2 lab=therm1}
C {devices/lab_pin.sym} 2020 -170 0 0 {name=l3 lab=src_seg0}
C {devices/lab_pin.sym} 2020 -200 0 0 {name=l4 lab=vss}
T {4 fins: switch, under 20 mV at full current} 2060 -210 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2000 -50 0 0 {name=Nsrc_unit0 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 2020 -80 0 0 {name=l5 lab=src_seg0}
C {devices/lab_pin.sym} 1980 -50 0 0 {name=l6 lab=vb_dac}
C {devices/lab_pin.sym} 2020 -20 0 0 {name=l7 lab=src_deg0}
C {devices/lab_pin.sym} 2020 -50 0 0 {name=l8 lab=vss}
T {16 fins: segment of 8 lsb, 2 fins per lsb} 2060 -60 0 0 0.2 0.2 {}
C {devices/res.sym} 2000 100 0 0 {name=Rsrc_unit0 value=2.2k}
C {devices/lab_pin.sym} 2000 70 0 0 {name=l9 lab=src_deg0}
C {devices/lab_pin.sym} 2000 130 0 0 {name=l10 lab=vss}
T {1.375k: 11k per lsb, 7 % per lsb from mismatch} 2040 90 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2600 -200 0 0 {name=Nsrc_sw1 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 2620 -230 0 0 {name=l11 lab=vb_source}
C {devices/lab_pin.sym} 2580 -200 0 0 {name=l12 lab=therm2}
C {devices/lab_pin.sym} 2620 -170 0 0 {name=l13 lab=src_seg1}
C {devices/lab_pin.sym} 2620 -200 0 0 {name=l14 lab=vss}
T {4 fins: switch, under 20 mV at full current} 2660 -210 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2600 -50 0 0 {name=Nsrc_unit1 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 2620 -80 0 0 {name=l15 lab=src_seg1}
C {devices/lab_pin.sym} 2580 -50 0 0 {name=l16 lab=vb_dac}
C {devices/lab_pin.sym} 2620 -20 0 0 {name=l17 lab=src_deg1}
C {devices/lab_pin.sym} 2620 -50 0 0 {name=l18 lab=vss}
T {16 fins: segment of 8 lsb, 2 fins per lsb} 2660 -60 0 0 0.2 0.2 {}
C {devices/res.sym} 2600 100 0 0 {name=Rsrc_unit1 value=2.2k}
C {devices/lab_pin.sym} 2600 70 0 0 {name=l19 lab=src_deg1}
C {devices/lab_pin.sym} 2600 130 0 0 {name=l20 lab=vss}
T {1.375k: 11k per lsb, 7 % per lsb from mismatch} 2640 90 0 0 0.2 0.2 {}
C {devices/nfet.sym} 3200 -200 0 0 {name=Nsrc_sw2 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 3220 -230 0 0 {name=l21 lab=vb_source}
C {devices/lab_pin.sym} 3180 -200 0 0 {name=l22 lab=therm3}
C {devices/lab_pin.sym} 3220 -170 0 0 {name=l23 lab=src_seg2}
C {devices/lab_pin.sym} 3220 -200 0 0 {name=l24 lab=vss}
T {4 fins: switch, under 20 mV at full current} 3260 -210 0 0 0.2 0.2 {}
C {devices/nfet.sym} 3200 -50 0 0 {name=Nsrc_unit2 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 3220 -80 0 0 {name=l25 lab=src_seg2}
C {devices/lab_pin.sym} 3180 -50 0 0 {name=l26 lab=vb_dac}
C {devices/lab_pin.sym} 3220 -20 0 0 {name=l27 lab=src_deg2}
C {devices/lab_pin.sym} 3220 -50 0 0 {name=l28 lab=vss}
T {16 fins: segment of 8 lsb, 2 fins per lsb} 3260 -60 0 0 0.2 0.2 {}
C {devices/res.sym} 3200 100 0 0 {name=Rsrc_unit2 value=2.2k}
C {devices/lab_pin.sym} 3200 70 0 0 {name=l29 lab=src_deg2}
C {devices/lab_pin.sym} 3200 130 0 0 {name=l30 lab=vss}
T {1.375k: 11k per lsb, 7 % per lsb from mismatch} 3240 90 0 0 0.2 0.2 {}
C {devices/nfet.sym} 3800 -200 0 0 {name=Nsrc_sw3 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 3820 -230 0 0 {name=l31 lab=vb_source}
C {devices/lab_pin.sym} 3780 -200 0 0 {name=l32 lab=therm4}
C {devices/lab_pin.sym} 3820 -170 0 0 {name=l33 lab=src_seg3}
C {devices/lab_pin.sym} 3820 -200 0 0 {name=l34 lab=vss}
T {4 fins: switch, under 20 mV at full current} 3860 -210 0 0 0.2 0.2 {}
C {devices/nfet.sym} 3800 -50 0 0 {name=Nsrc_unit3 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 3820 -80 0 0 {name=l35 lab=src_seg3}
C {devices/lab_pin.sym} 3780 -50 0 0 {name=l36 lab=vb_dac}
C {devices/lab_pin.sym} 3820 -20 0 0 {name=l37 lab=src_deg3}
C {devices/lab_pin.sym} 3820 -50 0 0 {name=l38 lab=vss}
T {16 fins: segment of 8 lsb, 2 fins per lsb} 3860 -60 0 0 0.2 0.2 {}
C {devices/res.sym} 3800 100 0 0 {name=Rsrc_unit3 value=2.2k}
C {devices/lab_pin.sym} 3800 70 0 0 {name=l39 lab=src_deg3}
C {devices/lab_pin.sym} 3800 130 0 0 {name=l40 lab=vss}
T {1.375k: 11k per lsb, 7 % per lsb from mismatch} 3840 90 0 0 0.2 0.2 {}
C {devices/nfet.sym} 4400 -200 0 0 {name=Nsrc_sw4 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 4420 -230 0 0 {name=l41 lab=vb_source}
C {devices/lab_pin.sym} 4380 -200 0 0 {name=l42 lab=therm5}
C {devices/lab_pin.sym} 4420 -170 0 0 {name=l43 lab=src_seg4}
C {devices/lab_pin.sym} 4420 -200 0 0 {name=l44 lab=vss}
T {4 fins: switch, under 20 mV at full current} 4460 -210 0 0 0.2 0.2 {}
C {devices/nfet.sym} 4400 -50 0 0 {name=Nsrc_unit4 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 4420 -80 0 0 {name=l45 lab=src_seg4}
C {devices/lab_pin.sym} 4380 -50 0 0 {name=l46 lab=vb_dac}
C {devices/lab_pin.sym} 4420 -20 0 0 {name=l47 lab=src_deg4}
C {devices/lab_pin.sym} 4420 -50 0 0 {name=l48 lab=vss}
T {16 fins: segment of 8 lsb, 2 fins per lsb} 4460 -60 0 0 0.2 0.2 {}
C {devices/res.sym} 4400 100 0 0 {name=Rsrc_unit4 value=2.2k}
C {devices/lab_pin.sym} 4400 70 0 0 {name=l49 lab=src_deg4}
C {devices/lab_pin.sym} 4400 130 0 0 {name=l50 lab=vss}
T {1.375k: 11k per lsb, 7 % per lsb from mismatch} 4440 90 0 0 0.2 0.2 {}
C {devices/nfet.sym} 5000 -200 0 0 {name=Nsrc_sw5 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 5020 -230 0 0 {name=l51 lab=vb_source}
C {devices/lab_pin.sym} 4980 -200 0 0 {name=l52 lab=therm6}
C {devices/lab_pin.sym} 5020 -170 0 0 {name=l53 lab=src_seg5}
C {devices/lab_pin.sym} 5020 -200 0 0 {name=l54 lab=vss}
T {4 fins: switch, under 20 mV at full current} 5060 -210 0 0 0.2 0.2 {}
C {devices/nfet.sym} 5000 -50 0 0 {name=Nsrc_unit5 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 5020 -80 0 0 {name=l55 lab=src_seg5}
C {devices/lab_pin.sym} 4980 -50 0 0 {name=l56 lab=vb_dac}
C {devices/lab_pin.sym} 5020 -20 0 0 {name=l57 lab=src_deg5}
C {devices/lab_pin.sym} 5020 -50 0 0 {name=l58 lab=vss}
T {16 fins: segment of 8 lsb, 2 fins per lsb} 5060 -60 0 0 0.2 0.2 {}
C {devices/res.sym} 5000 100 0 0 {name=Rsrc_unit5 value=2.2k}
C {devices/lab_pin.sym} 5000 70 0 0 {name=l59 lab=src_deg5}
C {devices/lab_pin.sym} 5000 130 0 0 {name=l60 lab=vss}
T {1.375k: 11k per lsb, 7 % per lsb from mismatch} 5040 90 0 0 0.2 0.2 {}
C {devices/nfet.sym} 5600 -200 0 0 {name=Nsrc_sw6 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 5620 -230 0 0 {name=l61 lab=vb_source}
C {devices/lab_pin.sym} 5580 -200 0 0 {name=l62 lab=therm7}
C {devices/lab_pin.sym} 5620 -170 0 0 {name=l63 lab=src_seg6}
C {devices/lab_pin.sym} 5620 -200 0 0 {name=l64 lab=vss}
T {4 fins: switch, under 20 mV at full current} 5660 -210 0 0 0.2 0.2 {}
C {devices/nfet.sym} 5600 -50 0 0 {name=Nsrc_unit6 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 5620 -80 0 0 {name=l65 lab=src_seg6}
C {devices/lab_pin.sym} 5580 -50 0 0 {name=l66 lab=vb_dac}
C {devices/lab_pin.sym} 5620 -20 0 0 {name=l67 lab=src_deg6}
C {devices/lab_pin.sym} 5620 -50 0 0 {name=l68 lab=vss}
T {16 fins: segment of 8 lsb, 2 fins per lsb} 5660 -60 0 0 0.2 0.2 {}
C {devices/res.sym} 5600 100 0 0 {name=Rsrc_unit6 value=2.2k}
C {devices/lab_pin.sym} 5600 70 0 0 {name=l69 lab=src_deg6}
C {devices/lab_pin.sym} 5600 130 0 0 {name=l70 lab=vss}
T {1.375k: 11k per lsb, 7 % per lsb from mismatch} 5640 90 0 0 0.2 0.2 {}
C {devices/nfet.sym} 6200 -200 0 0 {name=Nsrc_sw7 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 6220 -230 0 0 {name=l71 lab=vb_source}
C {devices/lab_pin.sym} 6180 -200 0 0 {name=l72 lab=code2}
C {devices/lab_pin.sym} 6220 -170 0 0 {name=l73 lab=src_seg7}
C {devices/lab_pin.sym} 6220 -200 0 0 {name=l74 lab=vss}
T {2 fins: switch, under 20 mV at full current} 6260 -210 0 0 0.2 0.2 {}
C {devices/nfet.sym} 6200 -50 0 0 {name=Nsrc_unit7 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 6220 -80 0 0 {name=l75 lab=src_seg7}
C {devices/lab_pin.sym} 6180 -50 0 0 {name=l76 lab=vb_dac}
C {devices/lab_pin.sym} 6220 -20 0 0 {name=l77 lab=src_deg7}
C {devices/lab_pin.sym} 6220 -50 0 0 {name=l78 lab=vss}
T {8 fins: 4 lsb, 2 fins per lsb} 6260 -60 0 0 0.2 0.2 {}
C {devices/res.sym} 6200 100 0 0 {name=Rsrc_unit7 value=4.4k}
C {devices/lab_pin.sym} 6200 70 0 0 {name=l79 lab=src_deg7}
C {devices/lab_pin.sym} 6200 130 0 0 {name=l80 lab=vss}
T {2.75k: 11k per lsb, 7 % per lsb from mismatch} 6240 90 0 0 0.2 0.2 {}
C {devices/nfet.sym} 6800 -200 0 0 {name=Nsrc_sw8 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 6820 -230 0 0 {name=l81 lab=vb_source}
C {devices/lab_pin.sym} 6780 -200 0 0 {name=l82 lab=code1}
C {devices/lab_pin.sym} 6820 -170 0 0 {name=l83 lab=src_seg8}
C {devices/lab_pin.sym} 6820 -200 0 0 {name=l84 lab=vss}
T {1 fin: switch, under 20 mV} 6860 -210 0 0 0.2 0.2 {}
C {devices/nfet.sym} 6800 -50 0 0 {name=Nsrc_unit8 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 6820 -80 0 0 {name=l85 lab=src_seg8}
C {devices/lab_pin.sym} 6780 -50 0 0 {name=l86 lab=vb_dac}
C {devices/lab_pin.sym} 6820 -20 0 0 {name=l87 lab=src_deg8}
C {devices/lab_pin.sym} 6820 -50 0 0 {name=l88 lab=vss}
T {4 fins: 2 lsb, 2 fins per lsb} 6860 -60 0 0 0.2 0.2 {}
C {devices/res.sym} 6800 100 0 0 {name=Rsrc_unit8 value=8.8k}
C {devices/lab_pin.sym} 6800 70 0 0 {name=l89 lab=src_deg8}
C {devices/lab_pin.sym} 6800 130 0 0 {name=l90 lab=vss}
T {5.5k: 11k per lsb, 7 % per lsb from mismatch} 6840 90 0 0 0.2 0.2 {}
C {devices/nfet.sym} 7400 -200 0 0 {name=Nsrc_sw9 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 7420 -230 0 0 {name=l91 lab=vb_source}
C {devices/lab_pin.sym} 7380 -200 0 0 {name=l92 lab=code0}
C {devices/lab_pin.sym} 7420 -170 0 0 {name=l93 lab=src_seg9}
C {devices/lab_pin.sym} 7420 -200 0 0 {name=l94 lab=vss}
T {1 fin: switch, under 20 mV} 7460 -210 0 0 0.2 0.2 {}
C {devices/nfet.sym} 7400 -50 0 0 {name=Nsrc_unit9 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 7420 -80 0 0 {name=l95 lab=src_seg9}
C {devices/lab_pin.sym} 7380 -50 0 0 {name=l96 lab=vb_dac}
C {devices/lab_pin.sym} 7420 -20 0 0 {name=l97 lab=src_deg9}
C {devices/lab_pin.sym} 7420 -50 0 0 {name=l98 lab=vss}
T {2 fins: 1 lsb, 2 fins per lsb} 7460 -60 0 0 0.2 0.2 {}
C {devices/res.sym} 7400 100 0 0 {name=Rsrc_unit9 value=17.6k}
C {devices/lab_pin.sym} 7400 70 0 0 {name=l99 lab=src_deg9}
C {devices/lab_pin.sym} 7400 130 0 0 {name=l100 lab=vss}
T {11k: 11k per lsb, 7 % per lsb from mismatch} 7440 90 0 0 0.2 0.2 {}
T {sink core, sinks from outp through Ncas} 2000 1500 0 0 0.3 0.3 {}
C {devices/nfet.sym} 2000 1600 0 0 {name=Nsnk_sw0 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 2020 1570 0 0 {name=l101 lab=isink}
C {devices/lab_pin.sym} 1980 1600 0 0 {name=l102 lab=therm1}
C {devices/lab_pin.sym} 2020 1630 0 0 {name=l103 lab=snk_seg0}
C {devices/lab_pin.sym} 2020 1600 0 0 {name=l104 lab=vss}
T {4 fins: switch, under 20 mV at full current} 2060 1590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2000 1750 0 0 {name=Nsnk_unit0 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 2020 1720 0 0 {name=l105 lab=snk_seg0}
C {devices/lab_pin.sym} 1980 1750 0 0 {name=l106 lab=vb_dac}
C {devices/lab_pin.sym} 2020 1780 0 0 {name=l107 lab=snk_deg0}
C {devices/lab_pin.sym} 2020 1750 0 0 {name=l108 lab=vss}
T {16 fins: segment of 8 lsb, 2 fins per lsb} 2060 1740 0 0 0.2 0.2 {}
C {devices/res.sym} 2000 1900 0 0 {name=Rsnk_unit0 value=2.2k}
C {devices/lab_pin.sym} 2000 1870 0 0 {name=l109 lab=snk_deg0}
C {devices/lab_pin.sym} 2000 1930 0 0 {name=l110 lab=vss}
T {1.375k: 11k per lsb, 7 % per lsb from mismatch} 2040 1890 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2600 1600 0 0 {name=Nsnk_sw1 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 2620 1570 0 0 {name=l111 lab=isink}
C {devices/lab_pin.sym} 2580 1600 0 0 {name=l112 lab=therm2}
C {devices/lab_pin.sym} 2620 1630 0 0 {name=l113 lab=snk_seg1}
C {devices/lab_pin.sym} 2620 1600 0 0 {name=l114 lab=vss}
T {4 fins: switch, under 20 mV at full current} 2660 1590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2600 1750 0 0 {name=Nsnk_unit1 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 2620 1720 0 0 {name=l115 lab=snk_seg1}
C {devices/lab_pin.sym} 2580 1750 0 0 {name=l116 lab=vb_dac}
C {devices/lab_pin.sym} 2620 1780 0 0 {name=l117 lab=snk_deg1}
C {devices/lab_pin.sym} 2620 1750 0 0 {name=l118 lab=vss}
T {16 fins: segment of 8 lsb, 2 fins per lsb} 2660 1740 0 0 0.2 0.2 {}
C {devices/res.sym} 2600 1900 0 0 {name=Rsnk_unit1 value=2.2k}
C {devices/lab_pin.sym} 2600 1870 0 0 {name=l119 lab=snk_deg1}
C {devices/lab_pin.sym} 2600 1930 0 0 {name=l120 lab=vss}
T {1.375k: 11k per lsb, 7 % per lsb from mismatch} 2640 1890 0 0 0.2 0.2 {}
C {devices/nfet.sym} 3200 1600 0 0 {name=Nsnk_sw2 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 3220 1570 0 0 {name=l121 lab=isink}
C {devices/lab_pin.sym} 3180 1600 0 0 {name=l122 lab=therm3}
C {devices/lab_pin.sym} 3220 1630 0 0 {name=l123 lab=snk_seg2}
C {devices/lab_pin.sym} 3220 1600 0 0 {name=l124 lab=vss}
T {4 fins: switch, under 20 mV at full current} 3260 1590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 3200 1750 0 0 {name=Nsnk_unit2 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 3220 1720 0 0 {name=l125 lab=snk_seg2}
C {devices/lab_pin.sym} 3180 1750 0 0 {name=l126 lab=vb_dac}
C {devices/lab_pin.sym} 3220 1780 0 0 {name=l127 lab=snk_deg2}
C {devices/lab_pin.sym} 3220 1750 0 0 {name=l128 lab=vss}
T {16 fins: segment of 8 lsb, 2 fins per lsb} 3260 1740 0 0 0.2 0.2 {}
C {devices/res.sym} 3200 1900 0 0 {name=Rsnk_unit2 value=2.2k}
C {devices/lab_pin.sym} 3200 1870 0 0 {name=l129 lab=snk_deg2}
C {devices/lab_pin.sym} 3200 1930 0 0 {name=l130 lab=vss}
T {1.375k: 11k per lsb, 7 % per lsb from mismatch} 3240 1890 0 0 0.2 0.2 {}
C {devices/nfet.sym} 3800 1600 0 0 {name=Nsnk_sw3 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 3820 1570 0 0 {name=l131 lab=isink}
C {devices/lab_pin.sym} 3780 1600 0 0 {name=l132 lab=therm4}
C {devices/lab_pin.sym} 3820 1630 0 0 {name=l133 lab=snk_seg3}
C {devices/lab_pin.sym} 3820 1600 0 0 {name=l134 lab=vss}
T {4 fins: switch, under 20 mV at full current} 3860 1590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 3800 1750 0 0 {name=Nsnk_unit3 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 3820 1720 0 0 {name=l135 lab=snk_seg3}
C {devices/lab_pin.sym} 3780 1750 0 0 {name=l136 lab=vb_dac}
C {devices/lab_pin.sym} 3820 1780 0 0 {name=l137 lab=snk_deg3}
C {devices/lab_pin.sym} 3820 1750 0 0 {name=l138 lab=vss}
T {16 fins: segment of 8 lsb, 2 fins per lsb} 3860 1740 0 0 0.2 0.2 {}
C {devices/res.sym} 3800 1900 0 0 {name=Rsnk_unit3 value=2.2k}
C {devices/lab_pin.sym} 3800 1870 0 0 {name=l139 lab=snk_deg3}
C {devices/lab_pin.sym} 3800 1930 0 0 {name=l140 lab=vss}
T {1.375k: 11k per lsb, 7 % per lsb from mismatch} 3840 1890 0 0 0.2 0.2 {}
C {devices/nfet.sym} 4400 1600 0 0 {name=Nsnk_sw4 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 4420 1570 0 0 {name=l141 lab=isink}
C {devices/lab_pin.sym} 4380 1600 0 0 {name=l142 lab=therm5}
C {devices/lab_pin.sym} 4420 1630 0 0 {name=l143 lab=snk_seg4}
C {devices/lab_pin.sym} 4420 1600 0 0 {name=l144 lab=vss}
T {4 fins: switch, under 20 mV at full current} 4460 1590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 4400 1750 0 0 {name=Nsnk_unit4 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 4420 1720 0 0 {name=l145 lab=snk_seg4}
C {devices/lab_pin.sym} 4380 1750 0 0 {name=l146 lab=vb_dac}
C {devices/lab_pin.sym} 4420 1780 0 0 {name=l147 lab=snk_deg4}
C {devices/lab_pin.sym} 4420 1750 0 0 {name=l148 lab=vss}
T {16 fins: segment of 8 lsb, 2 fins per lsb} 4460 1740 0 0 0.2 0.2 {}
C {devices/res.sym} 4400 1900 0 0 {name=Rsnk_unit4 value=2.2k}
C {devices/lab_pin.sym} 4400 1870 0 0 {name=l149 lab=snk_deg4}
C {devices/lab_pin.sym} 4400 1930 0 0 {name=l150 lab=vss}
T {1.375k: 11k per lsb, 7 % per lsb from mismatch} 4440 1890 0 0 0.2 0.2 {}
C {devices/nfet.sym} 5000 1600 0 0 {name=Nsnk_sw5 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 5020 1570 0 0 {name=l151 lab=isink}
C {devices/lab_pin.sym} 4980 1600 0 0 {name=l152 lab=therm6}
C {devices/lab_pin.sym} 5020 1630 0 0 {name=l153 lab=snk_seg5}
C {devices/lab_pin.sym} 5020 1600 0 0 {name=l154 lab=vss}
T {4 fins: switch, under 20 mV at full current} 5060 1590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 5000 1750 0 0 {name=Nsnk_unit5 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 5020 1720 0 0 {name=l155 lab=snk_seg5}
C {devices/lab_pin.sym} 4980 1750 0 0 {name=l156 lab=vb_dac}
C {devices/lab_pin.sym} 5020 1780 0 0 {name=l157 lab=snk_deg5}
C {devices/lab_pin.sym} 5020 1750 0 0 {name=l158 lab=vss}
T {16 fins: segment of 8 lsb, 2 fins per lsb} 5060 1740 0 0 0.2 0.2 {}
C {devices/res.sym} 5000 1900 0 0 {name=Rsnk_unit5 value=2.2k}
C {devices/lab_pin.sym} 5000 1870 0 0 {name=l159 lab=snk_deg5}
C {devices/lab_pin.sym} 5000 1930 0 0 {name=l160 lab=vss}
T {1.375k: 11k per lsb, 7 % per lsb from mismatch} 5040 1890 0 0 0.2 0.2 {}
C {devices/nfet.sym} 5600 1600 0 0 {name=Nsnk_sw6 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 5620 1570 0 0 {name=l161 lab=isink}
C {devices/lab_pin.sym} 5580 1600 0 0 {name=l162 lab=therm7}
C {devices/lab_pin.sym} 5620 1630 0 0 {name=l163 lab=snk_seg6}
C {devices/lab_pin.sym} 5620 1600 0 0 {name=l164 lab=vss}
T {4 fins: switch, under 20 mV at full current} 5660 1590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 5600 1750 0 0 {name=Nsnk_unit6 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 5620 1720 0 0 {name=l165 lab=snk_seg6}
C {devices/lab_pin.sym} 5580 1750 0 0 {name=l166 lab=vb_dac}
C {devices/lab_pin.sym} 5620 1780 0 0 {name=l167 lab=snk_deg6}
C {devices/lab_pin.sym} 5620 1750 0 0 {name=l168 lab=vss}
T {16 fins: segment of 8 lsb, 2 fins per lsb} 5660 1740 0 0 0.2 0.2 {}
C {devices/res.sym} 5600 1900 0 0 {name=Rsnk_unit6 value=2.2k}
C {devices/lab_pin.sym} 5600 1870 0 0 {name=l169 lab=snk_deg6}
C {devices/lab_pin.sym} 5600 1930 0 0 {name=l170 lab=vss}
T {1.375k: 11k per lsb, 7 % per lsb from mismatch} 5640 1890 0 0 0.2 0.2 {}
C {devices/nfet.sym} 6200 1600 0 0 {name=Nsnk_sw7 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 6220 1570 0 0 {name=l171 lab=isink}
C {devices/lab_pin.sym} 6180 1600 0 0 {name=l172 lab=code2}
C {devices/lab_pin.sym} 6220 1630 0 0 {name=l173 lab=snk_seg7}
C {devices/lab_pin.sym} 6220 1600 0 0 {name=l174 lab=vss}
T {2 fins: switch, under 20 mV at full current} 6260 1590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 6200 1750 0 0 {name=Nsnk_unit7 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 6220 1720 0 0 {name=l175 lab=snk_seg7}
C {devices/lab_pin.sym} 6180 1750 0 0 {name=l176 lab=vb_dac}
C {devices/lab_pin.sym} 6220 1780 0 0 {name=l177 lab=snk_deg7}
C {devices/lab_pin.sym} 6220 1750 0 0 {name=l178 lab=vss}
T {8 fins: 4 lsb, 2 fins per lsb} 6260 1740 0 0 0.2 0.2 {}
C {devices/res.sym} 6200 1900 0 0 {name=Rsnk_unit7 value=4.4k}
C {devices/lab_pin.sym} 6200 1870 0 0 {name=l179 lab=snk_deg7}
C {devices/lab_pin.sym} 6200 1930 0 0 {name=l180 lab=vss}
T {2.75k: 11k per lsb, 7 % per lsb from mismatch} 6240 1890 0 0 0.2 0.2 {}
C {devices/nfet.sym} 6800 1600 0 0 {name=Nsnk_sw8 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 6820 1570 0 0 {name=l181 lab=isink}
C {devices/lab_pin.sym} 6780 1600 0 0 {name=l182 lab=code1}
C {devices/lab_pin.sym} 6820 1630 0 0 {name=l183 lab=snk_seg8}
C {devices/lab_pin.sym} 6820 1600 0 0 {name=l184 lab=vss}
T {1 fin: switch, under 20 mV} 6860 1590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 6800 1750 0 0 {name=Nsnk_unit8 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 6820 1720 0 0 {name=l185 lab=snk_seg8}
C {devices/lab_pin.sym} 6780 1750 0 0 {name=l186 lab=vb_dac}
C {devices/lab_pin.sym} 6820 1780 0 0 {name=l187 lab=snk_deg8}
C {devices/lab_pin.sym} 6820 1750 0 0 {name=l188 lab=vss}
T {4 fins: 2 lsb, 2 fins per lsb} 6860 1740 0 0 0.2 0.2 {}
C {devices/res.sym} 6800 1900 0 0 {name=Rsnk_unit8 value=8.8k}
C {devices/lab_pin.sym} 6800 1870 0 0 {name=l189 lab=snk_deg8}
C {devices/lab_pin.sym} 6800 1930 0 0 {name=l190 lab=vss}
T {5.5k: 11k per lsb, 7 % per lsb from mismatch} 6840 1890 0 0 0.2 0.2 {}
C {devices/nfet.sym} 7400 1600 0 0 {name=Nsnk_sw9 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 7420 1570 0 0 {name=l191 lab=isink}
C {devices/lab_pin.sym} 7380 1600 0 0 {name=l192 lab=code0}
C {devices/lab_pin.sym} 7420 1630 0 0 {name=l193 lab=snk_seg9}
C {devices/lab_pin.sym} 7420 1600 0 0 {name=l194 lab=vss}
T {1 fin: switch, under 20 mV} 7460 1590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 7400 1750 0 0 {name=Nsnk_unit9 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 7420 1720 0 0 {name=l195 lab=snk_seg9}
C {devices/lab_pin.sym} 7380 1750 0 0 {name=l196 lab=vb_dac}
C {devices/lab_pin.sym} 7420 1780 0 0 {name=l197 lab=snk_deg9}
C {devices/lab_pin.sym} 7420 1750 0 0 {name=l198 lab=vss}
T {2 fins: 1 lsb, 2 fins per lsb} 7460 1740 0 0 0.2 0.2 {}
C {devices/res.sym} 7400 1900 0 0 {name=Rsnk_unit9 value=17.6k}
C {devices/lab_pin.sym} 7400 1870 0 0 {name=l199 lab=snk_deg9}
C {devices/lab_pin.sym} 7400 1930 0 0 {name=l200 lab=vss}
T {11k: 11k per lsb, 7 % per lsb from mismatch} 7440 1890 0 0 0.2 0.2 {}
T {pmos diode, replica of Nsource} 2000 3500 0 0 0.3 0.3 {}
C {devices/pfet.sym} 2000 3600 0 0 {name=Npdiode model=pmos_lvt nfin=80}
C {devices/lab_pin.sym} 2020 3570 0 0 {name=l201 lab=pdiode_drain}
C {devices/lab_pin.sym} 1980 3600 0 0 {name=l202 lab=vb_source}
C {devices/lab_pin.sym} 2020 3630 0 0 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 2020 3600 0 0 {name=l204 lab=vdd}
T {80 fins: replica of Nsource in the error summer} 2060 3590 0 0 0.2 0.2 {}
C {devices/res.sym} 2000 3750 0 0 {name=Rpshift value=500}
C {devices/lab_pin.sym} 2000 3720 0 0 {name=l205 lab=pdiode_drain}
C {devices/lab_pin.sym} 2000 3780 0 0 {name=l206 lab=vb_source}
T {500 ohm: drain near the summer output common mode, as Nsource sees} 2040 3740 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=therm7}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=therm6}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=therm5}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=therm4}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=therm3}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=therm2}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=therm1}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=code2}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=code1}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=code0}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=vb_dac}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=isink}
C {devices/opin.sym} -400 480 0 0 {name=p13 lab=vb_source}
C {devices/iopin.sym} -400 520 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -400 560 0 0 {name=p15 lab=vss}
