srlatch delay
.include header.spice
.include cells.spice
vdd vdd 0 {vdd}
vs s_n 0 pwl(0 {vdd} 100p {vdd} 110p 0 200p 0 210p {vdd})
vr r_n 0 pwl(0 {vdd} 300p {vdd} 310p 0 400p 0 410p {vdd})
xdut s_n r_n q qb vdd 0 srlatch
cq q 0 1f
cqb qb 0 1f
.tran 0.5p 500p
.meas tran tset trig v(s_n) val={vdd/2} fall=1 targ v(q) val={vdd/2} rise=1
.meas tran treset trig v(r_n) val={vdd/2} fall=1 targ v(qb) val={vdd/2} rise=1
.end
