* behavioural stand-ins for lane bring-up, never used in a signed run

.subckt bflop d ck q vdd vss
* master tracks while ck is low, slave while ck is high
Bckb ckb vss v={v(vdd)-v(ck)}
Sm dbuf m ckb vss swhigh
Cm m vss 2f
Ss mbuf s ck vss swhigh
Cs s vss 2f
Ed dbuf vss d vss 1
Em mbuf vss m vss 1
Bq q vss v={v(vdd)*(1+tanh(60*(v(s)-v(vdd)/2)))/2}
.model swhigh sw vt=0.35 vh=0.01 ron=100 roff=1e12
.ends

.subckt bias iref idle vcm vb_ctle vb_sum vb_dac vdd vss
Rref iref vss 20k
Vcm vcm vss 0.55
Bctle vb_ctle vss v={0.40*(1-(v(idle)>0.35))}
Bsum vb_sum vss v={0.40*(1-(v(idle)>0.35))}
Bdac vb_dac vss v={0.40*(1-(v(idle)>0.35))}
.ends

.subckt ctle inp inn outp outn code3 code2 code1 code0 vb_ctle vdd vss
* lead network sets the boost, one pole at 12 GHz
.param boostdb=6 fz=2.2g
Ein x vss inp inn 1
Ra x y 1k
Ca x y {1/(6.2832*fz*1k)}
Rb y vss {1k/(pow(10,boostdb/20)-1)}
Ep p0 vss y vss {pow(10,boostdb/20)*1.5}
Rp p0 p1 100
Cp p1 vss {1/(6.2832*12g*100)}
Bp outp vss v={0.50+v(p1)/2*(v(vb_ctle)>0.2)}
Bn outn vss v={0.50-v(p1)/2*(v(vb_ctle)>0.2)}
.ends

.subckt summer inp inn tapp tapn outp outn itap vb_sum tap_gate vdd vss
* h1 follows the dac current, 100 mV at 50.4 uA
Vsense itap isense 0
Rsense isense vss 1k
Btap t vss v={-(i(Vsense)/50.4u)*0.1*(v(tapp)-v(tapn))/v(vdd)}
Bsum s0 vss v={1.2*(v(inp)-v(inn))+v(t)}
Rs s0 s1 100
Cs s1 vss {1/(6.2832*15g*100)}
Bp outp vss v={0.50+v(s1)/2}
Bn outn vss v={0.50-v(s1)/2}
.ends

.subckt dac6 code5 code4 code3 code2 code1 code0 vb_dac iout vdd vss
Bdac iout vss i={0.8u*(32*(v(code5)>0.35)+16*(v(code4)>0.35)+8*(v(code3)>0.35)+4*(v(code2)>0.35)+2*(v(code1)>0.35)+(v(code0)>0.35))*(v(iout)>0.05)}
.ends

.subckt strongarm inp inn clk outp outn vdd vss
* held input polarity, released as a rail decision while clk is high
Bclkb clkb vss v={v(vdd)-v(clk)}
Ssh dif hold clkb vss swhigh
Ch hold vss 2f
Edif dif vss inp inn 1
Bp outp vss v={v(vdd)*(1-((1+tanh(60*(v(clk)-v(vdd)/2)))/2)*((1-tanh(2000*v(hold)))/2))}
Bn outn vss v={v(vdd)*(1-((1+tanh(60*(v(clk)-v(vdd)/2)))/2)*((1+tanh(2000*v(hold)))/2))}
.model swhigh sw vt=0.35 vh=0.01 ron=100 roff=1e12
.ends

.subckt err_strongarm inp inn clk ith outp outn vdd vss
Vsense ith isense 0
Rsense isense vss 1k
Bclkb clkb vss v={v(vdd)-v(clk)}
Ssh dif hold clkb vss swhigh
Ch hold vss 2f
Bdif dif vss v={v(inp)-v(inn)-0.16*i(Vsense)/50.4u}
Bp outp vss v={v(vdd)*(1-((1+tanh(60*(v(clk)-v(vdd)/2)))/2)*((1-tanh(2000*v(hold)))/2))}
Bn outn vss v={v(vdd)*(1-((1+tanh(60*(v(clk)-v(vdd)/2)))/2)*((1+tanh(2000*v(hold)))/2))}
.model swhigh sw vt=0.35 vh=0.01 ron=100 roff=1e12
.ends

.subckt clkbuf ckin_p ckin_n idle ckp ckn vdd vss
Bp ckp0 vss v={v(vdd)*(1+tanh(20*(v(ckin_p)-v(ckin_n))))/2*(v(idle)<0.35)}
Bn ckn0 vss v={v(vdd)*(1+tanh(20*(v(ckin_n)-v(ckin_p))))/2*(v(idle)<0.35)}
Rp ckp0 ckp 100
Cp ckp vss 20f
Rn ckn0 ckn 100
Cn ckn vss 20f
.ends

.subckt deser4 d ck6 ck1g5 q3 q2 q1 q0 vdd vss
* shift on the falling ck6, parallel load on the rising ck1g5
Binv ckb vss v={v(vdd)-v(ck6)}
X0 d ckb s0 vdd vss bflop
X1 s0 ckb s1 vdd vss bflop
X2 s1 ckb s2 vdd vss bflop
X3 s2 ckb s3 vdd vss bflop
Xq0 s3 ck1g5 q0 vdd vss bflop
Xq1 s2 ck1g5 q1 vdd vss bflop
Xq2 s1 ck1g5 q2 vdd vss bflop
Xq3 s0 ck1g5 q3 vdd vss bflop
.ends

.subckt term pad_p pad_n inp inn vcm vss
Cpp pad_p vss 150f
Cpn pad_n vss 150f
Rtp pad_p ct 50
Rtn pad_n ct 50
Cct ct vss 2p
Cap pad_p inp 1p
Can pad_n inn 1p
Rbp inp vcm 125k
Rbn inn vcm 125k
.ends
