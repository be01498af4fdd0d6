integrator_ota reset switch clears Cint within one int_reset pulse

* SUPPLY AND BIAS
Vdd vdda 0 {vdd}
Vcm vcm_source 0 0.6
Rcm vcm_source vcm 10k
Ibias vdda ibias 100n

* SUMMING NODE LOAD
* A packet is on during the pulse, so the switch also carries the net 100 nA.
Iin vdda sum 100n
Iout sum 0 200n
XCsum sum 0 cparasitic c=40f
XCcmp vint 0 cparasitic c=10f

* RESET PULSE
Vreset int_reset 0 pulse(0 {vdd} 50n 5n 5n 1u 10u)

XDUT vdda 0 vcm sum vint ibias int_reset integrator_ota

.ic v(sum)=0.6 v(vint)=0.7

.control
set num_threads=1
save sum vint
tran 1n 1.2u
let across = v(vint) - v(sum)
* last instant of the high phase, just before the falling edge
meas tran residue find across at=1.055u
let residue_mv = residue * 1000
print residue_mv
.endc

.end
