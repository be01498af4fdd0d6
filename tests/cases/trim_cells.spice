* The cells of bench nominal_curve
* current_core, extracted by Magic
.subckt current_core vdda vssa en trim3 trim2 trim1 trim0 ip_int ip_sum ic_sum ic_ota
.ends current_core
* packet_switches
.subckt packet_switches vdda vssa pc bs bs_b sum dump
.ends packet_switches
