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
* the DC currents that mu is taken from. They start up as the macro does, from a supply ramp,
* and their currents are read once settled: an operating point of the extracted core at ss,
* 0 C fell through gmin and source stepping to a transient start that left P at 0.3 nA.
* Without mismatch every rotation state is the same circuit with its groups renamed, so state
* 0's currents are the reference of the whole conversion.
Xcore vdda_ref 0 vdda_ref vdda_ref 0 0 0 p_ref pc pc ota_ref
+ 0 0 0 0 0 0 0 0 0 vdda_ref 0 current_core
Xswitches vdda_ref 0 pc 0 vdda_ref sum_ref dump_ref packet_switches
Vdda_ref vdda_ref 0 pwl(0 0 10u {vdd})
Vref_p p_ref 0 0.6
Vref_sum sum_ref 0 0.6
Vref_dump dump_ref 0 0.6
Vref_ota ota_ref 0 0.3

.else

Xdut vdda 0 vdd 0 clk vcm vdd rst vdd 0 0 0
+ count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 valid
+ zamtherm

* SUPPLIES
* The macro powers up from zero in 5 us, and rst holds the control until 150 us, by which the
* core's currents are within 0.1% of final at every corner (startup bench on the drawn core, 10 us
* ramp: 136 us at slow_cold). With a 10 us ramp the run stopped at 5.26 us at slow_cold with
* "Timestep too small" at XQcd: the kit's npn13G2, self-heating on in the extracted netlist, gave
* NaN with vcasn_q 60 mV above ground. 5, 12 and 20 us ran through at slow_cold, and 5 and 12 us
* at tt and fast_hot (first 20 us, drawn core); the start-up from a 10 us ramp is the startup
* bench's row.
* The transient starts from zero (uic) because ngspice found no operating point of the whole
* macro with the supply up at ss, 0 C: gmin and source stepping and its transient start failed.
Vdda vdda 0 pwl(0 0 5u {vdd})
Vdd vdd 0 pwl(0 0 5u {vdd})

* CLOCK, COMMON MODE AND RESET
* The clock keeps the phase of one started at clock_start, but stays low for its first 146 periods.
* rst holds the control in reset until 150 us with or without them, and the comparator would only
* decide on the integrator held in reset, so those edges would cost a third of the run for nothing. The
* three edges before rst falls settle the comparator's latch.
.param clock_start=1u clock_idle=146u
Vclk clk_source 0 pulse(0 {vdd} {clock_start+clock_idle} 5n 5n 495n 1u)
Rclk clk_source clk 1k
Vvcm vcm_source 0 0.6
Rvcm vcm_source vcm 10k
Vrst rst 0 pwl(0 {vdd} 150u {vdd} 150.005u 0)

* EDGE STEP LIMIT
* Without a limit ngspice stepped from the corner of a clock edge 1.5 to 5 ns at once, the clock
* buffer, comparator and latch switched inside that one step, and Newton could run away to NaN,
* which no shorter retry recovers from. Two sources tied to nothing else drive a burst of a sine
* and a cosine into 10 fF from 1 ns before each edge to 5.5 ns after its start, and the truncation
* error check on that charge holds every step through an edge under 0.25 ns (reltol 1e-4, trtol 7).
* Zero-volt pulses with a breakpoint every 0.25 ns did this before, but each breakpoint restarted
* the integration at first order with a tenth of the step, which cost 30% more Newton iterations a
* clock period. The cosine keeps the check alive where the sine's curvature passes through zero.
* The limit scales with chgtol: at 1e-13 it let 1 ns steps through and the run stopped at an edge.
.param edge_lead=1n edge_span=6.5n edge_rate=1.2e9
.func edge_phase(t) {t-clock_start-clock_idle+edge_lead-0.5u*floor((t-clock_start-clock_idle+edge_lead)/0.5u)}
.func edge_window(t) {u(t-clock_start-clock_idle+edge_lead)*u(edge_span-edge_phase(t))*pow(sin(pi*edge_phase(t)/edge_span),2)}
Bedge_sin edge_sin 0 V = edge_window(time)*sin(edge_rate*edge_phase(time))
Bedge_cos edge_cos 0 V = edge_window(time)*cos(edge_rate*edge_phase(time))
Cedge_sin edge_sin 0 10f
Cedge_cos edge_cos 0 10f

.endif

.control
set num_threads=1

* REFERENCE CURRENTS
* settled to 0.1% by 136 us at slow_cold (startup bench), read as the mean of the last 50 us
tran 50n 300u uic
meas tran ip_ref avg i(Vref_p) from=250u to=300u
meas tran isum_ref avg i(Vref_sum) from=250u to=300u
meas tran idump_ref avg i(Vref_dump) from=250u to=300u
set ip_ref = "$&ip_ref"
set isum_ref = "$&isum_ref"
set idump_ref = "$&idump_ref"

* CONVERSION
alterparam reference=0
reset
* ngspice lowers trtol from its default of 7 to 1 for the whole circuit once it holds XSPICE
* devices. Here those are the bridges and the control, which integrate nothing, so the
* transistors get the default back, as in every other deck of the project.
set xtrtol=7
save v(vdd) v(xdut.vint) v(xdut.sum) v(xdut.bs) v(xdut.int_reset) v(valid) i(Vdda)
+ v(count12) v(count11) v(count10) v(count9) v(count8) v(count7) v(count6)
+ v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
tran 20n 416u 0 50n uic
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
