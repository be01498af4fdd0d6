core_op: operating point of the current core, outputs held at their working voltages
Xcore vdda 0 vdda vdda 0 0 0 ip_int ip_sum ic_sum ic_ota
+ 0 0 0 0 0 0 0 0 0 vdda 0 current_core

* SUPPLY
Vdda vdda 0 {vdd}

* OUTPUT LOADS
Vint ip_int 0 0.6
Vsum ip_sum 0 0.55
Vcsum ic_sum 0 0.55
Vota ic_ota 0 0.3

.control
set num_threads=1
save i(Vint) i(Vsum) i(Vcsum) i(Vdda) v(xcore.vb) v(xcore.e1) v(xcore.e2)
op
let p_na = i(Vint) * 1e9
let c_na = i(Vcsum) * 1e9
let mu = i(Vint) / (i(Vsum) + i(Vcsum))
let vb_mv = v(xcore.vb) * 1e3
let vbe_q1_mv = (v(xcore.vb) - v(xcore.e1)) * 1e3
let vbe_q2_mv = (v(xcore.vb) - v(xcore.e2)) * 1e3
let core_ua = -i(Vdda) * 1e6
print p_na c_na mu vb_mv vbe_q1_mv vbe_q2_mv core_ua
.endc
.end
