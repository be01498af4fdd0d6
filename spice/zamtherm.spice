* zamtherm macro: analog blocks on transistors, conversion control as compiled RTL through
* d_cosim. The deck defines the model zamtherm_control_rtl, because the path of the compiled
* RTL is the deck's to give.
.subckt zamtherm vdda vssa vdd vss clk vcm en rst trim3 trim2 trim1 trim0
+ count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 valid

* ANALOG
Xcore vdda vssa en trim3 trim2 trim1 trim0 sum pc pc ic_ota
+ sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 chop current_core
Xintegrator vdda vssa vcm sum vint ic_ota int_reset integrator_ota
Xcomparator vdda vssa clk en vint vcm bs bs_b comparator
Xswitches vdda vssa pc bs bs_b sum vcm packet_switches

* WIRE LOADS
XCw1 sum vssa cparasitic c=10f
XCw2 vint vssa cparasitic c=10f
XCw3 pc vssa cparasitic c=5f
XCw4 bs vssa cparasitic c=10f
XCw5 bs_b vssa cparasitic c=10f
XCw6 int_reset vssa cparasitic c=10f

* LOGIC
* The bridges threshold at half the logic supply, with no band, because a band makes a
* 0 to x to 1 input two rising edges in Verilog.
Ato_logic [clk rst en bs] [clk_d rst_d en_d bs_d] zamtherm_to_logic
Alogic [clk_d rst_d en_d bs_d] [int_reset_d valid_d count12_d count11_d count10_d count9_d
+ count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+ sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d chop_d] zamtherm_control_rtl
Afrom_logic [int_reset_d valid_d count12_d count11_d count10_d count9_d count8_d count7_d
+ count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+ sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d chop_d] [int_reset valid count12 count11
+ count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 chop] zamtherm_from_logic
.model zamtherm_to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model zamtherm_from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.ends zamtherm
