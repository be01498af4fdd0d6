.subckt packet_switches vdda vssa pc bs bs_b sum dump

* INPUT DIODES
* The input is two stacked diodes, so sink_top sits at the diode_top voltage and both stacks
* run at the same Vds. pc is Vgs of the stack plus Vgs of the cascode, 0.65 V at ss, 0 C, 300 nA.
XMDC pc pc diode_top vssa sg13_lv_nmos w=10u l=10u                 $ same as XMSC, long for low DIBL
* One stack is 6u x 100u as ten 6u x 10u devices. gm/Id = 12.6 /V from .op at tt, 200 nA.
* sigma_I/I = sqrt((12.6 * 0.159 mV)^2 + 0.020%^2 + (4 nm/6 um)^2 + (2 nm/100 um * sqrt(10))^2)
*           = sqrt(0.201%^2 + 0.020%^2 + 0.067%^2 + 0.006%^2) = 0.21% for each stack
XMD1 diode_top diode_top diode1 vssa sg13_lv_nmos w=6u l=10u      $ 0.21% stack, see above
XMD2 diode1 diode_top diode2 vssa sg13_lv_nmos w=6u l=10u
XMD3 diode2 diode_top diode3 vssa sg13_lv_nmos w=6u l=10u
XMD4 diode3 diode_top diode4 vssa sg13_lv_nmos w=6u l=10u
XMD5 diode4 diode_top diode5 vssa sg13_lv_nmos w=6u l=10u
XMD6 diode5 diode_top diode6 vssa sg13_lv_nmos w=6u l=10u
XMD7 diode6 diode_top diode7 vssa sg13_lv_nmos w=6u l=10u
XMD8 diode7 diode_top diode8 vssa sg13_lv_nmos w=6u l=10u
XMD9 diode8 diode_top diode9 vssa sg13_lv_nmos w=6u l=10u
XMD10 diode9 diode_top vssa vssa sg13_lv_nmos w=6u l=10u

* SINK
XMSC tail pc sink_top vssa sg13_lv_nmos w=10u l=10u                $ L 10u, 0.04% over 0.55 to 0.65 V
XMS1 sink_top diode_top sink1 vssa sg13_lv_nmos w=6u l=10u        $ 0.21% stack, same as XMD
XMS2 sink1 diode_top sink2 vssa sg13_lv_nmos w=6u l=10u
XMS3 sink2 diode_top sink3 vssa sg13_lv_nmos w=6u l=10u
XMS4 sink3 diode_top sink4 vssa sg13_lv_nmos w=6u l=10u
XMS5 sink4 diode_top sink5 vssa sg13_lv_nmos w=6u l=10u
XMS6 sink5 diode_top sink6 vssa sg13_lv_nmos w=6u l=10u
XMS7 sink6 diode_top sink7 vssa sg13_lv_nmos w=6u l=10u
XMS8 sink7 diode_top sink8 vssa sg13_lv_nmos w=6u l=10u
XMS9 sink8 diode_top sink9 vssa sg13_lv_nmos w=6u l=10u
XMS10 sink9 diode_top vssa vssa sg13_lv_nmos w=6u l=10u

* GATE LEAK REPLICA
* Gate tunnelling of the two stacks is fed through the input cascode, so the sink would come
* out short by 0.17% at tt and 0.7% at ff, 70 C. The replica gates sit at sink_top, which
* equals diode_top, and draw the same current through the sink cascode. Nine units null it
* to within 0.05% over the corners and 140 to 300 nA.
XMR1 vssa sink_top vssa vssa sg13_lv_nmos w=6u l=10u              $ 9 of 20 stack units, tuned
XMR2 vssa sink_top vssa vssa sg13_lv_nmos w=6u l=10u
XMR3 vssa sink_top vssa vssa sg13_lv_nmos w=6u l=10u
XMR4 vssa sink_top vssa vssa sg13_lv_nmos w=6u l=10u
XMR5 vssa sink_top vssa vssa sg13_lv_nmos w=6u l=10u
XMR6 vssa sink_top vssa vssa sg13_lv_nmos w=6u l=10u
XMR7 vssa sink_top vssa vssa sg13_lv_nmos w=6u l=10u
XMR8 vssa sink_top vssa vssa sg13_lv_nmos w=6u l=10u
XMR9 vssa sink_top vssa vssa sg13_lv_nmos w=6u l=10u

* STEERING PAIR
XMSUM sum gate_sum tail vssa sg13_lv_nmos w=1u l=0.13u            $ under 30 mV drop at ss, 0 C
XMDUMP dump gate_dump tail vssa sg13_lv_nmos w=1u l=0.13u         $ same as XMSUM

* DRIVERS
* Each gate is a NAND of its own input and the delayed other gate, so a switch turns off only
* after the other one is fully on. Without the two-inverter delay both gates move together
* and the pair charge grows to -0.13 fC.
XMPS1 gate_sum bs_b vdda vdda sg13_lv_pmos w=0.5u l=0.13u         $ fast turn-on
XMPS2 gate_sum gate_dump_late vdda vdda sg13_lv_pmos w=0.5u l=0.13u
XMNS1 gate_sum gate_dump_late sum_mid vssa sg13_lv_nmos w=0.15u l=0.5u  $ weak, slow turn-off
XMNS2 sum_mid bs_b vssa vssa sg13_lv_nmos w=0.15u l=0.5u
XMPD1 gate_dump bs vdda vdda sg13_lv_pmos w=0.5u l=0.13u
XMPD2 gate_dump gate_sum_late vdda vdda sg13_lv_pmos w=0.5u l=0.13u
XMND1 gate_dump gate_sum_late dump_mid vssa sg13_lv_nmos w=0.15u l=0.5u
XMND2 dump_mid bs vssa vssa sg13_lv_nmos w=0.15u l=0.5u

* FEEDBACK DELAY
XMPS3 gate_sum_b gate_sum vdda vdda sg13_lv_pmos w=0.3u l=0.13u
XMNS3 gate_sum_b gate_sum vssa vssa sg13_lv_nmos w=0.15u l=0.13u
XMPS4 gate_sum_late gate_sum_b vdda vdda sg13_lv_pmos w=0.3u l=0.13u
XMNS4 gate_sum_late gate_sum_b vssa vssa sg13_lv_nmos w=0.15u l=0.13u
XMPD3 gate_dump_b gate_dump vdda vdda sg13_lv_pmos w=0.3u l=0.13u
XMND3 gate_dump_b gate_dump vssa vssa sg13_lv_nmos w=0.15u l=0.13u
XMPD4 gate_dump_late gate_dump_b vdda vdda sg13_lv_pmos w=0.3u l=0.13u
XMND4 gate_dump_late gate_dump_b vssa vssa sg13_lv_nmos w=0.15u l=0.13u

* WIRE LOADS
XCw1 pc vssa cparasitic c=5f
XCw3 diode_top vssa cparasitic c=10f                               $ runs along both stacks
XCw4 sink_top vssa cparasitic c=5f
XCw5 tail vssa cparasitic c=5f
XCw6 gate_sum vssa cparasitic c=3f
XCw7 gate_dump vssa cparasitic c=3f
XCw8 gate_sum_late vssa cparasitic c=2f
XCw9 gate_dump_late vssa cparasitic c=2f
XCw10 gate_sum_b vssa cparasitic c=1f
XCw11 gate_dump_b vssa cparasitic c=1f
XCw12 sum vssa cparasitic c=5f
XCw13 dump vssa cparasitic c=5f
.ends packet_switches
