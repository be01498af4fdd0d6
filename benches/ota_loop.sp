ota_loop: integrator loop broken at the OTA output (Tian double injection), real loads
Xamp vdda 0 vcm sum out ic_ota integrator_ota_amp
Xfeedback vdda 0 sum vint 0 integrator_ota_feedback
Xcore vdda 0 vdda vdda 0 0 0 sum pc pc copy
+ 0 0 0 0 0 0 0 0 0 vdda 0 current_core
Xswitches vdda 0 pc bs bs_b sum vcm packet_switches
Xcomparator vdda 0 0 vdda vint vcm decision decision_b comparator

* OTA BIAS
* The OTA's bias pin takes the current of the core's C copy through a current-controlled source
* bounded to 30 to 300 nA, with the copy's drain held at 0.3 V, within 20 mV of the bias diode.
* Biased straight from the drawn core, the OTA found no operating point at ss, 0 C: while gmin
* stepping moved the core through currents far from its own, the OTA followed them and ran to
* NaN. With an independent bias the same loop converged at once. The bound never acts at a
* working point (the copy carries 70 to 116 nA at the corners and crossings, core_op), and the
* control section stops the run if it does.
Vcopy copy 0 0.3
Bbias vdda ic_ota I = min(max(i(Vcopy), 30n), 300n)

* PROBE
Vprobe vint out dc 0 ac 0
Iprobe 0 vint dc 0 ac 0

* OPERATING POINT
* Node sets on the core and the pivot threshold. Without them ngspice fell back to its transient
* start for 3 of the 12 points at ss, 0 C even with the bounded OTA bias above.
.include $ROOT/benches/core_start.inc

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
    op
    let bias_na = i(Vcopy) * 1e9
    if bias_na < 35 or bias_na > 280
      echo "Error: C copy $&bias_na nA, at the bound of the OTA bias"
      quit 1
    end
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
