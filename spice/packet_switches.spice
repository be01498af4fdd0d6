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
* out short by 0.17% at tt and 0.7% at ff, 70 C. The replica gates reach sink_top, which equals
* diode_top, through XRrep and draw the same current through the sink cascode. Nine units null
* it to within 0.05% over the corners and 140 to 300 nA.
* Tied to sink_top directly, the 5 pF of the replica gates held the cascode source still for
* about 1 us after each tail step, so the sink fell by the step over ro of XMSC (9 Mohm) until
* it recovered. XRrep cuts the pair charge from -0.93 to -0.45 fC at 37 C, and the drop of the
* leak current across it costs at most 0.006% of the sink (ff, 70 C, 300 nA).
XRrep sink_top replica vssa rhigh w=0.5u l=150u                     $ 0.47 Mohm, 2.3 x 1/gm of XMSC
XMR1 vssa replica vssa vssa sg13_lv_nmos w=6u l=10u              $ 9 of 20 stack units, tuned
XMR2 vssa replica vssa vssa sg13_lv_nmos w=6u l=10u
XMR3 vssa replica vssa vssa sg13_lv_nmos w=6u l=10u
XMR4 vssa replica vssa vssa sg13_lv_nmos w=6u l=10u
XMR5 vssa replica vssa vssa sg13_lv_nmos w=6u l=10u
XMR6 vssa replica vssa vssa sg13_lv_nmos w=6u l=10u
XMR7 vssa replica vssa vssa sg13_lv_nmos w=6u l=10u
XMR8 vssa replica vssa vssa sg13_lv_nmos w=6u l=10u
XMR9 vssa replica vssa vssa sg13_lv_nmos w=6u l=10u

* STEERING PAIR
* PMOS switches, on with the gate at vssa, so the channel charge they take and give back is set
* by the summing node voltage and not by vdda. Each well is tied to tail, so the threshold
* carries no body effect from vdda either. With NMOS switches driven to vdda the charge of an
* on and off pair moved by 0.16 to 0.33 fC from 1.14 to 1.32 V.
XMSUM tail gate_sum sum tail sg13_lv_pmos w=0.5u l=0.13u           $ 13 mV drop at ss, 0 C, 300 nA
XMDUMP tail gate_dump dump tail sg13_lv_pmos w=0.5u l=0.13u        $ same as XMSUM

* DRIVERS
* Each gate is a NOR of its own input and the delayed other gate, so a switch turns off only
* after the other one is fully on. Without the two-inverter delay the pair charge with sum and
* dump held by sources moves from 0.01 to -0.02 fC (tt, 1.2 V).
XMNS1 gate_sum bs vssa vssa sg13_lv_nmos w=0.3u l=0.13u           $ fast turn-on
XMNS2 gate_sum gate_dump_late vssa vssa sg13_lv_nmos w=0.3u l=0.13u
XMPS1 sum_mid gate_dump_late vdda vdda sg13_lv_pmos w=0.15u l=0.5u  $ weak, slow turn-off
XMPS2 gate_sum bs sum_mid vdda sg13_lv_pmos w=0.15u l=0.5u
XMND1 gate_dump bs_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u
XMND2 gate_dump gate_sum_late vssa vssa sg13_lv_nmos w=0.3u l=0.13u
XMPD1 dump_mid gate_sum_late vdda vdda sg13_lv_pmos w=0.15u l=0.5u
XMPD2 gate_dump bs_b dump_mid vdda sg13_lv_pmos w=0.15u l=0.5u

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
XCw14 tail vssa cparasitic c=5f                                   $ n-well of the steering pair
XCw6 gate_sum vssa cparasitic c=3f
XCw7 gate_dump vssa cparasitic c=3f
XCw8 gate_sum_late vssa cparasitic c=2f
XCw9 gate_dump_late vssa cparasitic c=2f
XCw10 gate_sum_b vssa cparasitic c=1f
XCw11 gate_dump_b vssa cparasitic c=1f
XCw12 sum vssa cparasitic c=5f
XCw13 dump vssa cparasitic c=5f
.ends packet_switches
