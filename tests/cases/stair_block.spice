* scripted slicer block for the staircase tests
.model stair_low sw vt=-0.35 vh=0 ron=100 roff=1e12
.model stair_high sw vt=0.35 vh=0 ron=100 roff=1e12

* samples x at the rising crossing of ck and holds its decision for a period; the trip is
* trip+hyst after a 0 and trip-hyst after a 1
.subckt stair_slicer x ck q vdd vss trip=0 hyst=0
s1 x held vss ck stair_low
c1 held vss 10f
bcopy copy vss v={v(held)}
s2 copy sampled ck vss stair_high
c2 sampled vss 10f
s3 q last vss ck stair_low
c3 last vss 10f
bq q vss v={v(vdd,vss)*0.5*(1+tanh((v(sampled)-trip-hyst+2*hyst*v(last,vss)/v(vdd,vss))/2e-5))}
.ends

* data pins at 1.2 times the input, with 3 mV of kick while ck is past its crossing
.subckt stair_even cp cn ck kick qe vdd vss
bx x vss v={1.2*v(cp,cn)}
bp sp_s vss v={0.35+0.5*(v(x)+3e-3*v(kick))}
bn sn_s vss v={0.35-0.5*(v(x)+3e-3*v(kick))}
xsa x ck qe vdd vss stair_slicer trip=1e-3 hyst=0.25e-3
.ends

.subckt slicer_block_held cp cn ck6_p ck6_n ck1g5 iref idle t5 t4 t3 t2 t1 t0 h5 h4 h3 h2 h1 h0 vdd vss
* bias input and input load; with iref left open behind the deck's current source, the transient's
* initial solution held vdd at 0 and the log showed no error
riref iref vss 10k
rin_p cp common 1k
rin_n cn common 1k
vcommon common vss 0.35

* clock at the slicer pins in two half edges, so that every crossing is a time point
vck_low ckp_e ck_mid pulse(0 0.35 {crossing-8e-12} 8e-12 8e-12 {period/2-8e-12} {period})
vck_high ck_mid vss pulse(0 0.35 {crossing} 8e-12 8e-12 {period/2-8e-12} {period})
bkick kick vss v={max(v(ckp_e)-0.35, 0)/0.35}

* even path and summer output
xeven cp cn ckp_e kick qe vdd vss stair_even
bsep sep vss v={0.35+1.2*v(cp,cn)}
bsen sen vss v={0.35-1.2*v(cp,cn)}

* error path, 3.75 mV below the input at 0.6 times, with 2 mV of kick
bxe xe vss v={0.6*v(cp,cn)-3.75e-3}
bxp xsp_s vss v={0.35+0.5*(v(xe)+2e-3*v(kick))}
bxn xsn_s vss v={0.35-0.5*(v(xe)+2e-3*v(kick))}
xxsa xe ckp_e qx vdd vss stair_slicer trip=0.5e-3 hyst=0.75e-3
.ends
