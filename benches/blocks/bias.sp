bias operating point, idle and wake
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
iref vdd iref 20u
vidle idle 0 pwl(0 0 20n 0 20.02n {vdd} 120n {vdd} 120.02n 0)
xbias iref idle vcm vb_ctle vb_sum vb_dac vdd 0 bias

* tails of a few hundred fins, drains held where a tail drain sits
vd_ctle d_ctle 0 0.15
vd_sum d_sum 0 0.15
vd_dac d_dac 0 0.15
Ntail_ctle d_ctle vb_ctle 0 0 nmos_lvt l=20n nfin=400
Ntail_sum d_sum vb_sum 0 0 nmos_lvt l=20n nfin=400
Ntail_dac d_dac vb_dac 0 0 nmos_lvt l=20n nfin=100

.control
op
let vcm_v = v(vcm)
let vb_ctle_v = v(vb_ctle)
let vb_sum_v = v(vb_sum)
let vb_dac_v = v(vb_dac)
let ref_ctle_ua_per_fin = @n.xbias.nref_ctle[ids]*1e6/6
let ref_sum_ua_per_fin = @n.xbias.nref_sum[ids]*1e6/6
let ref_dac_ua_per_fin = @n.xbias.nref_dac[ids]*1e6/4
let tail_ua_per_fin = -i(vd_ctle)*1e6/400
let power_uw = -v(vdd)*i(vdd)*1e6
print vcm_v vb_ctle_v vb_sum_v vb_dac_v
print ref_ctle_ua_per_fin ref_sum_ua_per_fin ref_dac_ua_per_fin tail_ua_per_fin power_uw

* idle from 20 ns to 120 ns, wake to 2 % of the final tail current
tran 20p 400n
let i_ctle = -i(vd_ctle)
let i_sum = -i(vd_sum)
let i_dac = -i(vd_dac)
let supply = -v(vdd)*i(vdd)
meas tran idle_supply avg supply from=80n to=118n
meas tran idle_vb_max max v(vb_ctle) from=80n to=118n
meas tran final_ctle avg i_ctle from=380n to=400n
meas tran final_sum avg i_sum from=380n to=400n
meas tran final_dac avg i_dac from=380n to=400n
meas tran peak_ctle max i_ctle from=120n to=400n
let low_ctle = 0.98*final_ctle
let low_sum = 0.98*final_sum
let low_dac = 0.98*final_dac
meas tran settle_ctle when i_ctle=low_ctle rise=last
meas tran settle_sum when i_sum=low_sum rise=last
meas tran settle_dac when i_dac=low_dac rise=last
let idle_power_uw = idle_supply*1e6
let wake_ctle_ns = (settle_ctle-120.01n)*1e9
let wake_sum_ns = (settle_sum-120.01n)*1e9
let wake_dac_ns = (settle_dac-120.01n)*1e9
let wake_overshoot_pct = (peak_ctle/final_ctle-1)*100
print idle_power_uw wake_ctle_ns wake_sum_ns wake_dac_ns wake_overshoot_pct
.endc
.end
