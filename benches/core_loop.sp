core_loop: current core regulating loop, broken at n2 (Tian double injection)
Xpair vdda 0 en en_b vb n1 n2drv vcasn e1 e2 c1 c2 current_core_pair
Xbias vdda 0 en_b trim3 trim2 trim1 trim0 vb n2load vcasn cz ip_int ip_sum ic_sum ic_ota current_core_bias

* WIRING OF THE DRAWN CORE
Xloads 0 vb n1 n2load vcasn e1 e2 c1 c2 cz current_core_loads

* PROBE
Vprobe n2load n2drv dc 0 ac 0
Iprobe 0 n2load dc 0 ac 0

* SUPPLY AND CONTROLS
Vdda vdda 0 {vdd}
Ven en 0 {vdd}
Venb en_b 0 0
Vt3 trim3 0 {vdd}
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0

* OUTPUT LOADS
Vint ip_int 0 0.6
Vsum ip_sum 0 0.55
Vcsum ic_sum 0 0.55
Vota ic_ota 0 0.5

.control
set num_threads=1
save v(n2load) i(Vprobe)
op
alter @Vprobe[acmag]=1
alter @Iprobe[acmag]=0
ac dec 40 1 100meg
wrdata loop_voltage_injection v(n2load) i(Vprobe)
alter @Vprobe[acmag]=0
alter @Iprobe[acmag]=1
ac dec 40 1 100meg
wrdata loop_current_injection v(n2load) i(Vprobe)
.endc
.end
