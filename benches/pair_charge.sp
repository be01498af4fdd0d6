pair_charge: packet switches, charge out of sum for one packet beyond sink current times bs-high time
Xswitches vdda 0 pc bs bs_b sum dump packet_switches

* SUPPLIES
Vdda vdda 0 {vdd}
Vlogic logic 0 {vdd}

* CURRENT INPUTS
Ipc 0 pc 200n

* HELD NODES
Vsum sum 0 0.6
Vdump dump 0 0.6

* BS DRIVE
Vclk clk 0 pulse(0 {vdd} 1u 5n 5n 995n 4u)
XMpa bs_b clk logic logic sg13_lv_pmos w=1u l=0.13u
XMna bs_b clk 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMpb bs bs_b logic logic sg13_lv_pmos w=1u l=0.13u
XMnb bs bs_b 0 0 sg13_lv_nmos w=0.5u l=0.13u

* The result is tens of aF out of a 200 fC packet, so the default tolerances are too coarse.
.options method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-19

.control
set num_threads=1
save v(bs) i(Vsum)
tran 0.05n 2.6u 0 0.5n
let isum = -i(Vsum)
meas tran bs_high find v(bs) at=1.5u
let half = bs_high / 2
meas tran bs_on when v(bs)=half rise=1
meas tran bs_off when v(bs)=half fall=1
meas tran sink avg isum from=1.4u to=1.9u
meas tran charge integ isum from=0.7u to=2.3u
let pair_charge_fc = (charge - sink * (bs_off - bs_on)) * 1e15
let sink_na = sink * 1e9
print pair_charge_fc sink_na
.endc
.end
