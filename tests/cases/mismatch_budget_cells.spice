* The cells of bench budget_npn
* current_core
.subckt current_core_inv vdda vssa in out
XMP out in vdda vdda sg13_lv_pmos w=0.3u l=0.13u
XMN out in vssa vssa sg13_lv_nmos w=0.15u l=0.13u
.ends current_core_inv

.subckt current_core_runit a b vssa
XR1 a b vssa rhigh
+ w=0.5u l=40u
.ends current_core_runit

.subckt current_core vdda vssa en vb
XIen vdda vssa en en_b current_core_inv
XQ1 c vb e vssa npn13G2 nx=1
* self-heating off
+ selft=0
XRe e vssa vssa current_core_runit
XMNen vb en_b vssa vssa SG13_LV_NMOS w=0.15u l=0.13u ; enable
XCc vb vssa cap_cmim w=50u l=50u
XCw vb vssa cparasitic c=5f
.ends current_core

* packet_switches
.subckt packet_switches vdda vssa pc sum
XMDC pc pc vssa vssa sg13_lv_nmos w=10u l=10u mm_ok=1
XMSUM tail pc sum
+ tail sg13_lv_pmos
+ w=0.5u l=0.13u
XRrep sum vssa vssa rhigh w=0.5u l=150u
.ends packet_switches
