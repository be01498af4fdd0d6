conversion: whole macro, 256-cycle conversion from reset, against 256 mu of a reference core
.include $ROOT/spice/zamtherm.spice
.model zamtherm_control_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/zamtherm_control_256"]

Xdut vdda 0 vdd 0 clk vcm vdd rst vdd 0 0 0
+ count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 valid
+ zamtherm

* SUPPLIES
Vdda vdda 0 {vdd}
Vdd vdd 0 {vdd}

* CLOCK, COMMON MODE AND RESET
Vclk clk_source 0 pulse(0 {vdd} 1u 5n 5n 495n 1u)
Rclk clk_source clk 1k
Vvcm vcm_source 0 0.6
Rvcm vcm_source vcm 10k
Vrst rst 0 pwl(0 0 50n 0 55n {vdd} 250n {vdd} 255n 0)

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

.control
set num_threads=1
save v(vdd) v(xdut.vint) v(xdut.sum) v(xdut.bs) v(xdut.int_reset) v(valid) i(Vdda) i(Vref_p) i(Vref_sum) i(Vref_dump)
+ v(count12) v(count11) v(count10) v(count9) v(count8) v(count7) v(count6)
+ v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
tran 20n 266u 0 50n
wrdata conversion_wave v(xdut.vint) v(xdut.sum) v(xdut.bs) v(xdut.int_reset)
meas tran t_start when v(xdut.int_reset)=0.6 fall=1
meas tran t_valid when v(valid)=0.6 rise=1
meas tran idd avg i(Vdda) from=t_start to=t_valid
meas tran ip_ref avg i(Vref_p) from=t_start to=t_valid
meas tran isum_ref avg i(Vref_sum) from=t_start to=t_valid
meas tran idump_ref avg i(Vref_dump) from=t_start to=t_valid
let last = length(time) - 1
echo "cycles 256" > conversion_raw
let vdd_level = v(vdd)[0]
echo "vdd $&vdd_level" >> conversion_raw
echo "t_start $&t_start" >> conversion_raw
echo "t_valid $&t_valid" >> conversion_raw
echo "idd $&idd" >> conversion_raw
echo "ip_ref $&ip_ref" >> conversion_raw
echo "isum_ref $&isum_ref" >> conversion_raw
echo "idump_ref $&idump_ref" >> conversion_raw
let bit = 0
foreach node count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
  let bit = v($node)[last]
  echo "$node $&bit" >> conversion_raw
end
.endc
.end
