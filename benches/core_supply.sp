core_supply: core and sink over the supply range, summing and dump nodes held at vcm
Xcore vdda 0 vdda vdda 0 0 0 ip_int pc pc ic_ota
+ 0 0 0 0 0 0 0 0 0 vdda 0 current_core
Xswitches vdda 0 pc vdda 0 sum dump packet_switches

* SUPPLY
Vdda vdda 0 {vdd}

* HELD NODES
Vint ip_int 0 0.6
Vsum sum 0 0.6
Vdump dump 0 0.6
Vota ic_ota 0 0.3

.control
set num_threads=1
save i(Vint) i(Vsum) i(Vdump) i(Vota)
dc Vdda 1.14 1.32 0.18
let ptat = i(Vint)
let sink = -(i(Vsum) + i(Vdump))
let mu = ptat / sink
let p_shift_pct = 100 * (ptat[1] / ptat[0] - 1)
let sink_shift_pct = 100 * (sink[1] / sink[0] - 1)
let ctat = i(Vota)
let c_shift_pct = abs(100 * (ctat[1] / ctat[0] - 1))
let mu_low = mu[0]
let mu_shift_ppm = abs(1e6 * (mu[1] - mu[0]))
print p_shift_pct sink_shift_pct c_shift_pct mu_low mu_shift_ppm
.endc
.end
