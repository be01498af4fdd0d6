phases_broken: the same deck with an instance of a cell that does not exist, which ngspice refuses
.model zamtherm_control_rtl r
.param clock_start=1u
Vclk clk 0 pulse(0 1.2 {clock_start} 5n 5n 495n 1u)
X1 clk out nosuchcell
C1 out 0 1p
.control
tran 20n 266u 0 50n
.endc
.end
