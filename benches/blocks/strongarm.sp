strongarm slicer with its sr latch
.include header.spice
.include cells.spice

.param vcm=0.5 vin=5m rsrc=1m
.param per=166.67p

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 50p 10p 10p {per/2-10p} {per})

* data alternates every clock so both latch edges are seen
vdata sq 0 pulse(-1 1 150p 5p 5p {per-5p} {2*per})
bp ip 0 v={vcm+vin/2*v(sq)}
bn in 0 v={vcm-vin/2*v(sq)}
rp ip inp {rsrc}
rn in inn {rsrc}

xsa inp inn clk outp outn vdd 0 strongarm
xsr outn outp q qb vdd 0 srlatch

* tap pair gate, deser4 d input and route on each latch output
vload load 0 0.5
ntq load q 0 0 nmos_lvt l=20n nfin=8
ntqb load qb 0 0 nmos_lvt l=20n nfin=8
ndq load q 0 0 nmos_lvt l=20n nfin=3
ndqb load qb 0 0 nmos_lvt l=20n nfin=3
cq q 0 5f
cqb qb 0 5f

.csparam vsupply={vdd}
.csparam vmid={vcm}

.control
let half = vsupply/2

* delays at 5 mV and 1 mV, ideal source
foreach amp 5m 1m
  alterparam vin=$amp
  reset
  tran 0.2p 1050p 0 0.5p
  meas tran tsa1 trig v(clk) val=$&half rise=4 targ v(outn) val=$&half fall=1 td=540p
  meas tran tsa0 trig v(clk) val=$&half rise=5 targ v(outp) val=$&half fall=1 td=705p
  meas tran tq1 trig v(clk) val=$&half rise=4 targ v(q) val=$&half rise=1 td=540p
  meas tran tqb1 trig v(clk) val=$&half rise=4 targ v(qb) val=$&half fall=1 td=540p
  meas tran tq0 trig v(clk) val=$&half rise=5 targ v(q) val=$&half fall=1 td=705p
  meas tran tqb0 trig v(clk) val=$&half rise=5 targ v(qb) val=$&half rise=1 td=705p
  let sa_ps = 1e12*max(tsa1, tsa0)
  let q_ps = 1e12*max(max(tq1, tqb1), max(tq0, tqb0))
  let latch_ps = 1e12*max(max(tq1, tqb1) - tsa1, max(tq0, tqb0) - tsa0)
  if $amp = 5m
    echo clk_to_out_5mv_ps = $&sa_ps
    echo clk_to_latch_5mv_ps = $&q_ps
    echo latch_delay_5mv_ps = $&latch_ps
  else
    echo clk_to_out_1mv_ps = $&sa_ps
    echo clk_to_latch_1mv_ps = $&q_ps
    echo latch_delay_1mv_ps = $&latch_ps
  end
end

* power and clock charge at 5 mV, data toggling every clock
meas tran isupply avg i(vdd) from=550.01p to=883.35p
meas tran qclk integ i(vclk) from=550.01p to=633.35p
let power_uw = -1e6*isupply*vsupply
let clk_cap_ff = -1e15*qclk/vsupply
echo power_uw = $&power_uw
echo clk_cap_ff = $&clk_cap_ff

* kickback into a 200 ohm source at 5 mV
alterparam vin=5m
alterparam rsrc=200
reset
tran 0.2p 1050p 0 0.5p
let kick = (v(inp) - v(inn)) - (v(ip) - v(in))
let kickcm = (v(inp) + v(inn))/2 - vmid
meas tran kmax max kick from=400p to=1050p
meas tran kmin min kick from=400p to=1050p
meas tran cmax max kickcm from=400p to=1050p
meas tran cmin min kickcm from=400p to=1050p
meas tran kd1 trig v(clk) val=$&half rise=4 targ v(outn) val=$&half fall=1 td=540p
let kick_diff_mv = 1e3*max(abs(kmax), abs(kmin))
let kick_cm_mv = 1e3*max(abs(cmax), abs(cmin))
let clk_to_out_200ohm_ps = 1e12*kd1
echo kick_diff_mv = $&kick_diff_mv
echo kick_cm_mv = $&kick_cm_mv
echo clk_to_out_200ohm_ps = $&clk_to_out_200ohm_ps
.endc
.end
