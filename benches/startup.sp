startup: current core from zero state, vdda ramped from 0 in 10 us
Xcore vdda 0 vdda vdda 0 0 0 ip_int ip_sum ic_sum ic_ota
+ 0 0 0 0 0 0 0 0 0 vdda 0 current_core

* SUPPLY
Vdda vdda 0 pwl(0 0 10u {vdd})

* OUTPUT LOADS
Vint ip_int 0 0.6
Vsum ip_sum 0 0.55
Vcsum ic_sum 0 0.55
Vota ic_ota 0 0.5

.control
set num_threads=1
save i(Vint) i(Vcsum)
tran 50n 400u uic
wrdata startup_currents i(Vint) i(Vcsum)
.endc
.end
