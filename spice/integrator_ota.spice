.subckt integrator_ota vdda vssa vcm sum vint ibias int_reset
Xamp vdda vssa vcm sum vint ibias integrator_ota_amp
Xfeedback vdda vssa sum vint int_reset integrator_ota_feedback
.ends integrator_ota

* The ota_loop testbench breaks the integrator loop at out, between these two halves.
.subckt integrator_ota_amp vdda vssa vcm sum out ibias

* Every NMOS in a current path is a self-cascode pair with a common gate, a long narrow lower
* device under a short wide upper one. A single lv NMOS has an Early voltage of only 1 to 2 V
* at these currents, and the pair lifts it to 5 to 13 V without a cascode bias line.

* BIAS MIRROR
XMbias_upper ibias ibias bias_mid vssa sg13_lv_nmos w=5u l=0.5u      ; W/L 64 x the lower device
XMbias_lower bias_mid ibias vssa vssa sg13_lv_nmos w=1.25u l=8u      ; pin at 0.16 to 0.31 V over corners
XMtail_upper tail ibias tail_mid vssa sg13_lv_nmos w=3u l=0.5u       ; 0.6 unit, 60 nA first stage
XMtail_lower tail_mid ibias vssa vssa sg13_lv_nmos w=0.75u l=8u

* INPUT STAGE
XMinn_upper mirror sum inn_mid vssa sg13_lv_nmos w=5u l=0.5u         ; deep weak inversion for gm per nA
XMinn_lower inn_mid sum tail vssa sg13_lv_nmos w=0.5u l=4u           ; small gate area on sum
XMinp_upper stage1 vcm inp_mid vssa sg13_lv_nmos w=5u l=0.5u
XMinp_lower inp_mid vcm tail vssa sg13_lv_nmos w=0.5u l=4u
XMloadd mirror mirror vdda vdda sg13_lv_pmos w=1u l=1u               ; offset against the mirror pole
XMloado stage1 mirror vdda vdda sg13_lv_pmos w=1u l=1u

* OUTPUT STAGE
XMdrive out stage1 vdda vdda sg13_lv_pmos w=5u l=0.5u               ; 10 x load, 300 nA near the sink current
XMsink1_upper out ibias sink1_mid vssa sg13_lv_nmos w=5u l=0.5u     ; 3.3 bias units, 235 nA at ibias = 70 nA
XMsink1_lower sink1_mid ibias vssa vssa sg13_lv_nmos w=1.25u l=8u
XMsink2_upper out ibias sink2_mid vssa sg13_lv_nmos w=5u l=0.5u
XMsink2_lower sink2_mid ibias vssa vssa sg13_lv_nmos w=1.25u l=8u
XMsink3_upper out ibias sink3_mid vssa sg13_lv_nmos w=5u l=0.5u
XMsink3_lower sink3_mid ibias vssa vssa sg13_lv_nmos w=1.25u l=8u
XMsink4_upper out ibias sink4_mid vssa sg13_lv_nmos w=1.5u l=0.5u   ; 0.3 unit, keeps the driver above 60 nA
XMsink4_lower sink4_mid ibias vssa vssa sg13_lv_nmos w=0.375u l=8u

* COMPENSATION
* Rzero is set above 1/gm of the driver at its quiescent current, so the zero lies in the left
* half plane. A longer resistor adds phase margin but cuts the gain margin below 10 dB.
XRzero stage1 zero vssa rhigh w=0.5u l=100u                          ; 325 kohm typical
XCcomp zero out cap_cmim w=11u l=11u                                ; 180 fF, sized for the starved-driver case

* WIRE LOADS
XCwstage1 stage1 vssa cparasitic c=2f
XCwmirror mirror vssa cparasitic c=2f
XCwtail tail vssa cparasitic c=2f
XCwzero zero vssa cparasitic c=2f
XCwibias ibias vssa cparasitic c=5f
.ends integrator_ota_amp

.subckt integrator_ota_feedback vdda vssa sum vint int_reset

* INTEGRATING CAPACITOR
* Top plate on sum, so the bottom plate parasitic loads the driven output instead of the summing node.
XCint sum vint cap_cmim w=36.5u l=36.5u                              ; 2.0 pF

* RESET BUFFER
XMrbn reset_b int_reset vssa vssa sg13_lv_nmos w=0.15u l=2u          ; narrow and long, lv leakage reaches nA at ff hot
XMrbp reset_b int_reset vdda vdda sg13_lv_pmos w=0.3u l=2u
XMrn reset reset_b vssa vssa sg13_lv_nmos w=0.15u l=2u
XMrp reset reset_b vdda vdda sg13_lv_pmos w=0.3u l=2u

* RESET SWITCH
XMtgn sum reset vint vssa sg13_lv_nmos w=2u l=0.13u                  ; 10 kohm with the pmos at ss, 0 C, 1.14 V
XMtgp sum reset_b vint vdda sg13_lv_pmos w=4u l=0.13u

* WIRE LOADS
XCwsum sum vssa cparasitic c=5f
XCwvint vint vssa cparasitic c=20f                                   ; Cint bottom plate and route to the comparator
XCwreset reset vssa cparasitic c=2f
XCwresetb reset_b vssa cparasitic c=2f
.ends integrator_ota_feedback
