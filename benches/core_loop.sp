core_loop: rotating current core's regulating loop, broken at n2 (Tian double injection), in state 0 and state 3
Xpair vdda 0 en en_b chop chop_b sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ vb n1 n2drv n1b vcasn e1 e2 e4 ecom
+ gc9 gc8 gc7 gc6 gc5 gc4 gc3 gc2 gc1 gc0
+ ge9 ge8 ge7 ge6 ge5 ge4 ge3 ge2 ge1 ge0 current_core_pair
Xbias vdda 0 en en_b chop chop_b trim3 trim2 trim1 trim0
+ vb n2load n1b vcasn ecom cz ip_int ip_sum ic_sum ic_ota current_core_bias

* WIRING OF THE DRAWN CORE
Xloads 0 vb n1 n2load n1b vcasn e1 e2 e4 ecom cz
+ gc9 gc8 gc7 gc6 gc5 gc4 gc3 gc2 gc1 gc0
+ ge9 ge8 ge7 ge6 ge5 ge4 ge3 ge2 ge1 ge0 current_core_loads

* PROBE
Vprobe n2load n2drv dc 0 ac 0
Iprobe 0 n2load dc 0 ac 0

* SUPPLY AND CONTROLS
Vdda vdda 0 {vdd}
Ven en 0 {vdd}
Venb en_b 0 0
Vchop chop 0 0
Vchopb chop_b 0 {vdd}
Vt3 trim3 0 {vdd}
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0

* SELECT LINES
Vsel9 sel9 0 0
Vsel8 sel8 0 0
Vsel7 sel7 0 0
Vsel6 sel6 0 0
Vsel5 sel5 0 0
Vsel4 sel4 0 0
Vsel3 sel3 0 0
Vsel2 sel2 0 0
Vsel1 sel1 0 0
Vsel0 sel0 0 {vdd}

* OUTPUT LOADS
Vint ip_int 0 0.6
Vsum ip_sum 0 0.55
Vcsum ic_sum 0 0.55
Vota ic_ota 0 0.5

.control
set num_threads=1
save v(n2load) i(Vprobe) i(Vint)

* STATE 0
op
let p_state0_na = i(Vint) * 1e9
print p_state0_na
alter @Vprobe[acmag]=1
alter @Iprobe[acmag]=0
ac dec 40 1 100meg
wrdata loop_voltage_injection v(n2load) i(Vprobe)
alter @Vprobe[acmag]=0
alter @Iprobe[acmag]=1
ac dec 40 1 100meg
wrdata loop_current_injection v(n2load) i(Vprobe)

* STATE 3, CHOPPED
let high = @Vdda[dc]
alter @Vsel0[dc]=0
alter @Vsel3[dc]=$&high
alter @Vchop[dc]=$&high
alter @Vchopb[dc]=0
op
let p_state3_na = i(Vint) * 1e9
print p_state3_na
alter @Vprobe[acmag]=1
alter @Iprobe[acmag]=0
ac dec 40 1 100meg
wrdata loop_voltage_injection_odd v(n2load) i(Vprobe)
alter @Vprobe[acmag]=0
alter @Iprobe[acmag]=1
ac dec 40 1 100meg
wrdata loop_current_injection_odd v(n2load) i(Vprobe)
.endc
.end
