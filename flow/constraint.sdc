# CLOCK
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Port delays count from the registers' mean clock arrival once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# bs leaves the comparator's latch just after the rising edge and is counted on the falling edge,
# so it gets 200 ns of the 500 ns half period.
set_input_delay {*}$outside -min 0 [get_ports bs]
set_input_delay {*}$outside -max 200 [get_ports bs]

# The core reads sel and chop as static levels between steps, so they share the budget of
# int_reset and valid.
set_output_delay {*}$outside -min 0 [get_ports {int_reset valid count[*] sel[*] chop}]
set_output_delay {*}$outside -max 200 [get_ports {int_reset valid count[*] sel[*] chop}]

# ASYNCHRONOUS INPUTS
# en passes its two-flop synchroniser and rst sets the reset synchroniser at any time. Neither has
# a phase to clk, so each keeps a 10 ns bound to its registers and no hold or removal check.
set_input_delay -clock clk 0 [get_ports {en rst}]
set_max_delay 10 -ignore_clock_latency -from [get_ports {en rst}]
set_false_path -hold -from [get_ports {en rst}]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
