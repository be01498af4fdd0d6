enable: current core with the supply up, en rising at 20 us after a long power-down
Xcore vdda 0 en vdda 0 0 0 ip_int ip_sum ic_sum ic_ota
+ 0 0 0 0 0 0 0 0 0 vdda 0 current_core

* SUPPLY AND ENABLE
Vdda vdda 0 {vdd}
Ven en_source 0 pwl(0 0 20u 0 20.005u {vdd})
Ren en_source en 1k

* OUTPUT LOADS
Vint ip_int 0 0.6
Vsum ip_sum 0 0.55
Vcsum ic_sum 0 0.55
Vota ic_ota 0 0.5

.control
set num_threads=1
save i(Vint) i(Vcsum)
tran 50n 440u
wrdata enable_currents i(Vint) i(Vcsum)
.endc
.end
