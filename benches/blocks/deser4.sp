deser4 bit order, latency, margins and power
.include header.spice
.include cells.spice

.param period={1/6e9} edge=15p
vdd vdd 0 {vdd}
vdde vdde 0 {vdd}
vload vload 0 {vdd}
vssl vss_l 0 0

* bench clocks through 100 ohm, ck1g5 rising with every fourth ck6_p rising edge
vckp ck6_ps 0 pulse(0 {vdd} 100p {edge} {edge} {period/2-edge} {period})
vckn ck6_ns 0 pulse({vdd} 0 100p {edge} {edge} {period/2-edge} {period})
vck1 ck1g5_s 0 pulse(0 {vdd} 100p {edge} {edge} {2*period-edge} {4*period})
rckp ck6_ps ck6_p 100
rckn ck6_ns ck6_n 100
rck1 ck1g5_s ck1g5 100
xclk ck6_p ck6_n 0 ckp ckn vdd 0 clkbuf

* slicer outputs: a clocked nand pair stands in for each StrongARM, then the SR latch
xsae ckp bit_e bitb_e s_e r_e vdd 0 slicer_standin
xsao ckn bit_o bitb_o s_o r_o vdd 0 slicer_standin
xle s_e r_e de deb vdd 0 srlatch
xlo s_o r_o do dob vdd 0 srlatch

* devices under test, even path on its own supply for the power figure
xde de ckp ck1g5 qe3 qe2 qe1 qe0 vdde 0 deser4
xdo do ckn ck1g5 qo3 qo2 qo1 qo0 vdd 0 deser4
cqe3 qe3 0 1f
cqe2 qe2 0 1f
cqe1 qe1 0 1f
cqe0 qe0 0 1f
cqo3 qo3 0 1f
cqo2 qo2 0 1f
cqo1 qo1 0 1f
cqo0 qo0 0 1f

* remaining clock loads: StrongARM clocks, error-path deser4, route
xlse vss_l vload ckp sae_o gate_load nfin=8
xlsx vss_l vload ckp sax_o gate_load nfin=8
xldx vss_l vload ckp dx_o gate_load nfin=3
xlso vss_l vload ckn so_o gate_load nfin=8
crp ckp 0 {10f*cscale}
crn ckn 0 {10f*cscale}

.subckt gate_load vss vdd in out nfin=1
nn out in vss vss nmos_lvt l=20n nfin={nfin}
np out in vdd vdd pmos_lvt l=20n nfin={nfin}
co out vss 1f
.ends

.subckt slicer_standin clk bit bitb s_n r_n vdd vss
nsa s_n clk xs vss nmos_lvt l=20n nfin=2
nsb xs bit vss vss nmos_lvt l=20n nfin=2
nsc s_n clk vdd vdd pmos_lvt l=20n nfin=2
nsd s_n bit vdd vdd pmos_lvt l=20n nfin=2
nra r_n clk xr vss nmos_lvt l=20n nfin=2
nrb xr bitb vss vss nmos_lvt l=20n nfin=2
nrc r_n clk vdd vdd pmos_lvt l=20n nfin=2
nrd r_n bitb vdd vdd pmos_lvt l=20n nfin=2
.ends

* data: even bits 10110010 11100101 00110 decided on ckp rising edges from 100 ps,
* odd bits 01101000 11011100 10100 half a cycle later
vbit_e bit_e 0 pwl(0 {vdd} 226.67p {vdd} 236.67p 0 393.33p 0 403.33p {vdd} 726.67p {vdd} 736.67p 0 1060.00p 0 1070.00p {vdd} 1226.67p {vdd} 1236.67p 0 1393.33p 0 1403.33p {vdd} 1893.33p {vdd} 1903.33p 0 2226.67p 0 2236.67p {vdd} 2393.33p {vdd} 2403.33p 0 2560.00p 0 2570.00p {vdd} 2726.67p {vdd} 2736.67p 0 3060.00p 0 3070.00p {vdd})
vbitb_e bitb_e 0 pwl(0 0 226.67p 0 236.67p {vdd} 393.33p {vdd} 403.33p 0 726.67p 0 736.67p {vdd} 1060.00p {vdd} 1070.00p 0 1226.67p 0 1236.67p {vdd} 1393.33p {vdd} 1403.33p 0 1893.33p 0 1903.33p {vdd} 2226.67p {vdd} 2236.67p 0 2393.33p 0 2403.33p {vdd} 2560.00p {vdd} 2570.00p 0 2726.67p 0 2736.67p {vdd} 3060.00p {vdd} 3070.00p 0)
vbit_o bit_o 0 pwl(0 0 310.00p 0 320.00p {vdd} 643.33p {vdd} 653.33p 0 810.00p 0 820.00p {vdd} 976.67p {vdd} 986.67p 0 1476.67p 0 1486.67p {vdd} 1810.00p {vdd} 1820.00p 0 1976.67p 0 1986.67p {vdd} 2476.67p {vdd} 2486.67p 0 2810.00p 0 2820.00p {vdd} 2976.67p {vdd} 2986.67p 0 3143.33p 0 3153.33p {vdd} 3310.00p {vdd} 3320.00p 0)
vbitb_o bitb_o 0 pwl(0 {vdd} 310.00p {vdd} 320.00p 0 643.33p 0 653.33p {vdd} 810.00p {vdd} 820.00p 0 976.67p 0 986.67p {vdd} 1476.67p {vdd} 1486.67p 0 1810.00p 0 1820.00p {vdd} 1976.67p {vdd} 1986.67p 0 2476.67p 0 2486.67p {vdd} 2810.00p {vdd} 2820.00p 0 2976.67p 0 2986.67p {vdd} 3143.33p {vdd} 3153.33p 0 3310.00p 0 3320.00p {vdd})

* start from zero with the supplies on, because the operating point of the
* extracted flops needs gmin stepping; the first checked word is at 2.1 ns
.tran 1p 3.5n uic
.options klu

* word check at the rx_logic sampling edge, one ck1g5 cycle after the loading edge
.meas tran ve2_0 find v(qe0) at=2107.50p
.meas tran ve2_1 find v(qe1) at=2107.50p
.meas tran ve2_2 find v(qe2) at=2107.50p
.meas tran ve2_3 find v(qe3) at=2107.50p
.meas tran vo2_0 find v(qo0) at=2107.50p
.meas tran vo2_1 find v(qo1) at=2107.50p
.meas tran vo2_2 find v(qo2) at=2107.50p
.meas tran vo2_3 find v(qo3) at=2107.50p
.meas tran ve3_0 find v(qe0) at=2774.17p
.meas tran ve3_1 find v(qe1) at=2774.17p
.meas tran ve3_2 find v(qe2) at=2774.17p
.meas tran ve3_3 find v(qe3) at=2774.17p
.meas tran vo3_0 find v(qo0) at=2774.17p
.meas tran vo3_1 find v(qo1) at=2774.17p
.meas tran vo3_2 find v(qo2) at=2774.17p
.meas tran vo3_3 find v(qo3) at=2774.17p
.meas tran ve4_0 find v(qe0) at=3440.83p
.meas tran ve4_1 find v(qe1) at=3440.83p
.meas tran ve4_2 find v(qe2) at=3440.83p
.meas tran ve4_3 find v(qe3) at=3440.83p
.meas tran vo4_0 find v(qo0) at=3440.83p
.meas tran vo4_1 find v(qo1) at=3440.83p
.meas tran vo4_2 find v(qo2) at=3440.83p
.meas tran vo4_3 find v(qo3) at=3440.83p

.meas tran mismatch_even param='(ve2_0 > vdd/2)+(ve2_1 < vdd/2)+(ve2_2 > vdd/2)+(ve2_3 < vdd/2)+(ve3_0 < vdd/2)+(ve3_1 < vdd/2)+(ve3_2 > vdd/2)+(ve3_3 > vdd/2)+(ve4_0 < vdd/2)+(ve4_1 > vdd/2)+(ve4_2 < vdd/2)+(ve4_3 > vdd/2)'
.meas tran mismatch_odd param='(vo2_0 < vdd/2)+(vo2_1 > vdd/2)+(vo2_2 > vdd/2)+(vo2_3 > vdd/2)+(vo3_0 < vdd/2)+(vo3_1 < vdd/2)+(vo3_2 > vdd/2)+(vo3_3 < vdd/2)+(vo4_0 < vdd/2)+(vo4_1 < vdd/2)+(vo4_2 > vdd/2)+(vo4_3 > vdd/2)'

* latency of even bit 8 and odd bit 11 from the latch output to q3
.meas tran tde when v(de)='vdd/2' rise=1 td=1433.33p
.meas tran tqe when v(qe3)='vdd/2' rise=1 td=1433.33p
.meas tran tdo when v(do)='vdd/2' rise=1 td=1933.33p
.meas tran tqo when v(qo3)='vdd/2' rise=1 td=2100.00p
.meas tran tck1 when v(ck1g5)='vdd/2' rise=1 td=1423.33p
.meas tran latency_even_ps param='(tqe-tde)*1e12'
.meas tran latency_odd_ps param='(tqo-tdo)*1e12'
.meas tran ck1g5_to_q_even_ps param='(tqe-tck1)*1e12'
.meas tran ck1g5_to_q_odd_ps param='(tqo-tck1-4*period)*1e12'

* ck1g5 sample: the local ck1g5 edge against the neighbouring ck6 sampling edges
.meas tran twe when v(xde.wr)='vdd/2' rise=1 td=1413.33p
.meas tran tbe1 when v(xde.ckb)='vdd/2' rise=1 td=1271.67p
.meas tran tbe2 when v(xde.ckb)='vdd/2' rise=2 td=1271.67p
.meas tran two when v(xdo.wr)='vdd/2' rise=1 td=1413.33p
.meas tran tbo1 when v(xdo.ckb)='vdd/2' rise=1 td=1271.67p
.meas tran tbo2 when v(xdo.ckb)='vdd/2' rise=2 td=1271.67p
.meas tran retime_setup_even_ps param='(tbe2-twe)*1e12'
.meas tran retime_hold_even_ps param='(twe-tbe1)*1e12'
.meas tran retime_setup_odd_ps param='(tbo2-two)*1e12'
.meas tran retime_hold_odd_ps param='(two-tbo1)*1e12'

* d sample in the even path: latch output edge to the next falling ck6 edge and to the one after
.meas tran tbd1 when v(xde.ckb)='vdd/2' rise=1 td=1475.00p
.meas tran d_setup_even_ps param='(tbd1-tde)*1e12'
.meas tran d_hold_even_ps param='(tde+period-tbd1)*1e12'

* output flop hold: gated clock lag against the shift flop clock-to-output
.meas tran ts1 when v(xde.s1)='vdd/2' fall=1 td=1475.00p
.meas tran tg when v(xde.gck)='vdd/2' rise=1 td=1475.00p
.meas tran tb2 when v(xde.ckb)='vdd/2' rise=2 td=1475.00p
.meas tran shift_clk_to_q_ps param='(ts1-tbd1)*1e12'
.meas tran gated_clock_lag_ps param='(tg-tb2)*1e12'
.meas tran load_hold_margin_ps param='(ts1-tbd1-tg+tb2)*1e12'

* power of one deser4 over four ck1g5 cycles
.meas tran ie avg i(vdde) from=766.67p to=3433.33p
.meas tran power_uw param='-ie*vdd*1e6'
.end
