srlatch delay
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}

* comparator-like falling edges on each input in turn, after a first reset that settles the state
vs s_n 0 pwl(0 {vdd} 100p {vdd} 110p 0 200p 0 210p {vdd})
vr r_n 0 pwl(0 {vdd} 20p {vdd} 30p 0 60p 0 70p {vdd} 300p {vdd} 310p 0 400p 0 410p {vdd})
xdut s_n r_n q qb vdd 0 srlatch

* tap pair gate, deser4 d input and route on each output
vload load 0 0.5
ntq load q 0 0 nmos_lvt l=20n nfin=8
ntqb load qb 0 0 nmos_lvt l=20n nfin=8
ndq load q 0 0 nmos_lvt l=20n nfin=3
ndqb load qb 0 0 nmos_lvt l=20n nfin=3
cq q 0 5f
cqb qb 0 5f

.csparam vsupply={vdd}

.control
tran 0.2p 500p 0 0.5p
let half = vsupply/2
meas tran tset_q trig v(s_n) val=$&half fall=1 targ v(q) val=$&half rise=1 td=80p
meas tran tset_qb trig v(s_n) val=$&half fall=1 targ v(qb) val=$&half fall=1 td=80p
meas tran treset_qb trig v(r_n) val=$&half fall=2 targ v(qb) val=$&half rise=2
meas tran treset_q trig v(r_n) val=$&half fall=2 targ v(q) val=$&half fall=1 td=280p
let set_ps = 1e12*max(tset_q, tset_qb)
let reset_ps = 1e12*max(treset_q, treset_qb)
echo set_ps = $&set_ps
echo reset_ps = $&reset_ps
.endc
.end
