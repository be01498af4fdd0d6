phases_rc: a clock into an RC, with the conversion deck's control model line and step
.model zamtherm_control_rtl r
.param clock_start=1u
Vclk clk 0 pulse(0 1.2 {clock_start} 5n 5n 495n 1u)
R1 clk out 10k rzam
C1 out 0 1p
.control
tran 20n 266u 0 50n
.endc
.end
