* scripted cells for the source deck: a ctle with 220 Ohm and 6 fF a side about 0.56 V
.subckt term pad_p pad_n inp inn vcm vss
rp pad_p inp 50
rn pad_n inn 50
.ends

.subckt bias iref idle vcm vb_ctle vb_sum vb_dac vdd vss
vcm vcm vss 0.35
vctle vb_ctle vss 0.4
vsum vb_sum vss 0.4
vdac vb_dac vss 0.4
.ends

.subckt ctle inp inn cp cn c3 c2 c1 c0 vb_ctle vdd vss
vcommon common vss 0.56
rp cp common 220
rn cn common 220
cp cp vss 6f
cn cn vss 6f
.ends
