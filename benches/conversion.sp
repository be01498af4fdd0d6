conversion: whole macro, 256-cycle conversion from reset, against 256 mu of a reference core
.include $ROOT/spice/zamtherm.spice
.model zamtherm_control_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/zamtherm_control_256"]

* The deck is read twice. The first reading holds the reference alone for its operating point,
* and the control block then reads it again without the reference for the conversion: its
* currents are static, so carrying a second core and sink through the transient only cost time.
.param reference=1

.if (reference == 1)

* REFERENCE
* A second core and sink on a supply of their own, summing and dump nodes held at vcm, give
* the DC currents that mu is taken from.
Xref_core vdda_ref 0 vdda_ref vdda_ref 0 0 0 p_ref pc_ref pc_ref ota_ref current_core
Xref_switches vdda_ref 0 pc_ref 0 vdda_ref sum_ref dump_ref packet_switches
Vdda_ref vdda_ref 0 {vdd}
Vref_p p_ref 0 0.6
Vref_sum sum_ref 0 0.6
Vref_dump dump_ref 0 0.6
Vref_ota ota_ref 0 0.3

.else

Xdut vdda 0 vdd 0 clk vcm vdd rst vdd 0 0 0
+ count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 valid
+ zamtherm

* SUPPLIES
* The macro powers up from zero in 10 us, and rst holds the control until 100 us, by which the
* core's currents are within 0.1% of final at every corner (startup bench: 83 us at slow_cold).
* The transient starts from zero (uic) because ngspice found no operating point of the whole
* macro with the supply up at ss, 0 C: gmin and source stepping and its transient start failed.
Vdda vdda 0 pwl(0 0 10u {vdd})
Vdd vdd 0 pwl(0 0 10u {vdd})

* CLOCK, COMMON MODE AND RESET
.param clock_start=1u
Vclk clk_source 0 pulse(0 {vdd} {clock_start} 5n 5n 495n 1u)
Rclk clk_source clk 1k
Vvcm vcm_source 0 0.6
Rvcm vcm_source vcm 10k
Vrst rst 0 pwl(0 {vdd} 100u {vdd} 100.005u 0)

* EDGE BREAKPOINTS
* Zero-volt pulses, tied to nothing else, put a breakpoint every 0.25 ns through both clock
* edges, so no time step spans more than 0.25 ns of an edge. Without them ngspice stepped from
* the corner of a clock edge 1.5 to 5 ns at once, the clock buffer, comparator and latch switched
* inside that one step, and Newton could run away to NaN, which no shorter retry recovers from.
Vedge1 edge1 0 pulse(0 0 {clock_start+0.125n} 0.25n 0.25n 499.75n 1u)
Vedge2 edge2 0 pulse(0 0 {clock_start+0.625n} 0.25n 0.25n 499.75n 1u)
Vedge3 edge3 0 pulse(0 0 {clock_start+1.125n} 0.25n 0.25n 499.75n 1u)
Vedge4 edge4 0 pulse(0 0 {clock_start+1.625n} 0.25n 0.25n 499.75n 1u)
Vedge5 edge5 0 pulse(0 0 {clock_start+2.125n} 0.25n 0.25n 499.75n 1u)
Vedge6 edge6 0 pulse(0 0 {clock_start+2.625n} 0.25n 0.25n 499.75n 1u)
Vedge7 edge7 0 pulse(0 0 {clock_start+3.125n} 0.25n 0.25n 499.75n 1u)
Vedge8 edge8 0 pulse(0 0 {clock_start+3.625n} 0.25n 0.25n 499.75n 1u)
Vedge9 edge9 0 pulse(0 0 {clock_start+4.125n} 0.25n 0.25n 499.75n 1u)
Vedge10 edge10 0 pulse(0 0 {clock_start+4.625n} 0.25n 0.25n 499.75n 1u)

.endif

.control
set num_threads=1

* REFERENCE CURRENTS
op
let ip_ref = i(Vref_p)
let isum_ref = i(Vref_sum)
let idump_ref = i(Vref_dump)
set ip_ref = "$&ip_ref"
set isum_ref = "$&isum_ref"
set idump_ref = "$&idump_ref"

* CONVERSION
alterparam reference=0
reset
save v(vdd) v(xdut.vint) v(xdut.sum) v(xdut.bs) v(xdut.int_reset) v(valid) i(Vdda)
+ v(count12) v(count11) v(count10) v(count9) v(count8) v(count7) v(count6)
+ v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
tran 20n 366u 0 50n uic
wrdata conversion_wave v(xdut.vint) v(xdut.sum) v(xdut.bs) v(xdut.int_reset)
meas tran t_start when v(xdut.int_reset)=0.6 fall=1
meas tran t_valid when v(valid)=0.6 rise=1
meas tran idd avg i(Vdda) from=t_start to=t_valid
let last = length(time) - 1
echo "cycles 256" > conversion_raw
let vdd_level = v(vdd)[last]
echo "vdd $&vdd_level" >> conversion_raw
echo "t_start $&t_start" >> conversion_raw
echo "t_valid $&t_valid" >> conversion_raw
echo "idd $&idd" >> conversion_raw
echo "ip_ref $ip_ref" >> conversion_raw
echo "isum_ref $isum_ref" >> conversion_raw
echo "idump_ref $idump_ref" >> conversion_raw
let bit = 0
foreach node count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
  let bit = v($node)[last]
  echo "$node $&bit" >> conversion_raw
end
.endc
.end
