core_select_low: current core powered up with every select line low, then state 0 from 400 us
Xcore vdda 0 vdda vdda 0 0 0 ip_int ip_sum ic_sum ic_ota
+ 0 0 0 0 0 0 0 0 0 sel0 0 current_core

* SUPPLY AND STATE 0
* The core starts from zero with the supply, as at power-up before the control loads state 0.
Vdda vdda 0 pwl(0 0 10u {vdd})
Vsel0 sel0 0 pwl(0 0 400u 0 400.01u {vdd})

* OUTPUT LOADS
Vint ip_int 0 0.6
Vsum ip_sum 0 0.55
Vcsum ic_sum 0 0.55
Vota ic_ota 0 0.3

.control
set num_threads=1
save i(Vint) i(Vcsum) i(Vdda) v(xcore.vb)
tran 0.2u 800u uic
linearize i(Vint) i(Vcsum) i(Vdda) v(xcore.vb)

* AVERAGES
* 0.2 us a point: every line low over 350 to 400 us, state 0 over 750 to 800 us
let p = i(Vint)
let c = i(Vcsum)
let supply = -i(Vdda)
let vb = v(xcore.vb)
let p_low = mean(p[1750,2000])
let c_low = mean(c[1750,2000])
let supply_low = mean(supply[1750,2000])
let vb_low = mean(vb[1750,2000])
let p_final = mean(p[3750,4000])
let c_final = mean(c[3750,4000])
let supply_final = mean(supply[3750,4000])
let vb_final = mean(vb[3750,4000])

* FIGURES
let p_low_na = p_low * 1e9
let c_low_na = c_low * 1e9
let supply_low_ua = supply_low * 1e6
let vb_low_mv = vb_low * 1e3
let p_low_off_pct = 100 * (p_low / p_final - 1)
let c_low_off_pct = 100 * (c_low / c_final - 1)
let supply_low_off_pct = 100 * (supply_low / supply_final - 1)
let vb_low_off_mv = (vb_low - vb_final) * 1e3
let p_settle_100us_pct = 100 * abs(p[2500] / p_final - 1)
print p_low_na c_low_na supply_low_ua vb_low_mv
print p_low_off_pct c_low_off_pct supply_low_off_pct vb_low_off_mv p_settle_100us_pct
.endc
.end
