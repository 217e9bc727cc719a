clkbuf insertion delay, duty, skew and power
.include header.spice
.include cells.spice

.param period={1/6e9} edge=15p
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* bench clocks through 100 ohm, idle asserted from 3 ns
vckp ck6_ps 0 pulse(0 {vdd} 100p {edge} {edge} {period/2-edge} {period})
vckn ck6_ns 0 pulse({vdd} 0 100p {edge} {edge} {period/2-edge} {period})
rckp ck6_ps ck6_p 100
rckn ck6_ns ck6_n 100
vidle idle 0 pwl(0 0 3n 0 3.02n {vdd})

xdut ck6_p ck6_n idle ckp ckn vdd 0 clkbuf

* ckp loads: even and error StrongARM clocks (16 fins each), two deser4 clock
* inputs (6 fins each), route; gate loads are inverters on their own supply
xlse vss_l vload ckp sae_o vss_l vload gate_load nfin=8
xlsx vss_l vload ckp sax_o vss_l vload gate_load nfin=8
xlde vss_l vload ckp de_o vss_l vload gate_load nfin=3
xldx vss_l vload ckp dx_o vss_l vload gate_load nfin=3
crp ckp 0 {10f*cscale}

* ckn loads: odd StrongARM clock, one deser4 clock input, route
xlso vss_l vload ckn so_o vss_l vload gate_load nfin=8
xldo vss_l vload ckn do_o vss_l vload gate_load nfin=3
crn ckn 0 {10f*cscale}
vssl vss_l 0 0

.subckt gate_load vss vdd in out vssl vddl nfin=1
nn out in vssl vssl nmos_lvt l=20n nfin={nfin}
np out in vddl vddl pmos_lvt l=20n nfin={nfin}
co out vssl 1f
.ends

.nodeset v(xdut.en)={vdd} v(xdut.a_p)={vdd} v(xdut.b_p)=0 v(xdut.c_p)={vdd} v(ckp)=0
+ v(xdut.a_n)=0 v(xdut.b_n)={vdd} v(xdut.c_n)=0 v(ckn)={vdd} v(xdut.m_p)=0 v(xdut.m_n)=0
+ v(xdut.xp_p)={vdd} v(xdut.xp_n)={vdd} v(xdut.xn_p)=0 v(xdut.xn_n)=0
.tran 0.25p 4n
.options klu

* eleventh bench cycle, after start-up
.meas tran tpin_r when v(ck6_p)={vdd/2} rise=11
.meas tran tpin_f when v(ck6_p)={vdd/2} fall=11
.meas tran tnin_r when v(ck6_n)={vdd/2} rise=11
.meas tran tnin_f when v(ck6_n)={vdd/2} fall=11
.meas tran tp_r when v(ckp)={vdd/2} rise=11
.meas tran tp_f when v(ckp)={vdd/2} fall=11
.meas tran tp_r2 when v(ckp)={vdd/2} rise=12
.meas tran tn_r when v(ckn)={vdd/2} rise=11
.meas tran tn_f when v(ckn)={vdd/2} fall=11
.meas tran tn_r2 when v(ckn)={vdd/2} rise=12
.meas tran tn_f2 when v(ckn)={vdd/2} fall=12
.meas tran iact avg i(vdd) from=1.1n to={1.1n+6*period}
.meas tran iidle avg i(vdd) from=3.5n to=4n
.meas tran ckp_idle find v(ckp) at=4n
.meas tran ckn_idle find v(ckn) at=4n

.meas tran delay_p_rise_ps param='(tp_r-tpin_r)*1e12'
.meas tran delay_p_fall_ps param='(tp_f-tpin_f)*1e12'
.meas tran delay_n_rise_ps param='(tn_r-tnin_r)*1e12'
.meas tran delay_n_fall_ps param='(tn_f-tnin_f)*1e12'
.meas tran duty_p_pct param='100*(tp_f-tp_r)/(tp_r2-tp_r)'
.meas tran duty_n_pct param='100*(tn_f2-tn_r)/(tn_r2-tn_r)'
.meas tran skew_ps param='(tn_r-tp_r-period/2)*1e12'
.meas tran power_uw param='-iact*vdd*1e6'
.meas tran idle_power_uw param='-iidle*vdd*1e6'
.end
