ota_loop: integrator loop broken at the OTA output (Tian double injection), real loads
Xamp vdda 0 vcm sum out ic_ota integrator_ota_amp
Xfeedback vdda 0 sum vint 0 integrator_ota_feedback
Xcore vdda 0 vdda vdda 0 0 0 sum pc pc ic_ota current_core
Xswitches vdda 0 pc bs bs_b sum vcm packet_switches
Xcomparator vdda 0 0 vdda vint vcm decision decision_b comparator

* PROBE
Vprobe vint out dc 0 ac 0
Iprobe 0 vint dc 0 ac 0

* OPERATING POINT
* With the drawn core at ss and 0 C, every continuation of ngspice (gmin stepping, source
* stepping, the transient start) failed for this loop: the self-biased core has a state with
* no current beside the running one, and the 47 dummy HBTs of the drawn core, at zero bias,
* give their internal nodes conductances far below the rest of the matrix, so the solver
* called the matrix singular there. The core's nodes start near the running state, and the
* pivot threshold admits those small entries.
.options pivrel=1e-6
.nodeset v(xcore.vb)=0.65 v(xcore.cz)=0.65 v(xcore.n1)={vdd-0.51} v(xcore.n2)={vdd-0.51}
+ v(xcore.c1)=0.51 v(xcore.c2)=0.51 v(xcore.e1)=0.05 v(xcore.e2)=0.1 v(xcore.vcasn)=0.85

* DC feedback for the operating point only, open long before crossover (2 MOhm at 0.3 Hz).
* The shift sets vint at the middle or at either end of its dither window.
.param vint_shift=0
Lfeedback sum feedback 1e6
Vshift vint feedback {vint_shift}

* SUPPLY, COMMON MODE AND PACKET STATE
Vdda vdda 0 {vdd}
Vvcm vcm_source 0 0.6
Rvcm vcm_source vcm 10k
.param packet_on=0
Vbs bs 0 {packet_on * vdd}
Vbs_b bs_b 0 {(1 - packet_on) * vdd}

.control
set num_threads=1
save v(vint) i(Vprobe)
* states 1 to 3 with the packet off (the OTA sinks P), 4 to 6 with it on (the OTA sources C),
* each with vint low, in the middle and high
let state = 0
foreach packet 0 1
  foreach shift -0.15 0 0.15
    let state = state + 1
    alterparam packet_on=$packet
    alterparam vint_shift=$shift
    reset
    alter @Vprobe[acmag]=1
    alter @Iprobe[acmag]=0
    ac dec 40 10 100meg
    wrdata loop_voltage_injection_$&state v(vint) i(Vprobe)
    alter @Vprobe[acmag]=0
    alter @Iprobe[acmag]=1
    ac dec 40 10 100meg
    wrdata loop_current_injection_$&state v(vint) i(Vprobe)
  end
end
.endc
.end
