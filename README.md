# zamtherm

zamtherm is a body-temperature sensor macro for a wearable patch chip on IHP SG13G2. It turns
the die temperature into a 13-bit count by charge balancing: a PTAT current P flows into an
integrator all the time, and whenever a clocked comparator finds the integrator past its
threshold, one packet of the PTAT-plus-CTAT sum current P + C, one clock period long, is taken
out. Over 8192 cycles of a 1 MHz clock the count is 8192 mu with mu = P / (P + C), within one
count, because the residue stays on the integrating capacitor. Neither the capacitor nor the
threshold enters the result. The macro runs from 1.14 to 1.32 V and is specified for under
3 uA and for an error within 2 C from 0 to 70 C after a one-point trim.

The technique follows the charge-balance conversion of "Characterization of a Wide
Dynamic-Range, Radiation-Tolerant Charge-Digitizer ASIC for Monitoring of Beam Losses"
(section on the conversion principle).

```
             vdda                        vcm (0.6 V, through 10 kOhm)
              |                           |         \
  +-----------+------------+         +----+-----+     \ dump
  | current_core           |  P      | integ-   |      \
  | Q1:Q2 = 8:64 units     |-------->| rator    |--vint-->[comparator]--bs--+--> zamtherm_control
  | P = dVBE/R1, Ra each   |  P + C  | OTA +    |    StrongARM + SR latch   |    (SystemVerilog)
  | C = VB/R2, trim[3:0]   |-->[sink]| Cint 2pF |<--------------------------+    count[12:0], valid
  | start-up, enable       | packet  +----------+  packet_switches (bs)           int_reset
  +------------------------+ switches     ^ int_reset <---------------------------------+
```

## Results

Every figure below is from the `signoff run` of CI on a clean clone of commit 261e4e5, with the
bench and corner that made it; CI gives each row's worst corner. The values in brackets come from
`signoff sim` of one bench at one corner on the tree of 5636ee2, the same circuit (f973567 for the
OTA loop at the crossings). The current core is drawn and extracted (C only) in every row and the
other blocks are schematics; `core_loop` alone runs the core's two schematic halves with the drawn
core's wiring loads, because it breaks the core's loop. Rows that are not met or not built stand in
`signoff/pending`.

| Row | Limit | Result | Bench, corner |
|---|---|---|---|
| supply_current | at most 3 uA | 1.250 uA | conversion, tt |
| supply_current_range | at most 3 uA | 1.910 uA (0.936 at slow_cold) | conversion, fast_hot |
| conversion_typical | within 2 counts | 0.68 count | conversion, tt |
| conversion_corners | within 3 counts | 1.28 counts (1.13 at fast_hot) | conversion, slow_cold |
| ota_phase_margin | at least 55 deg | 81.1 deg (86.1 tt, 89.4 slow_cold; 81.0 to 90.4 at the crossings) | ota_loop, fast_hot |
| core_phase_margin | at least 55 deg | 63.9 deg (77.8 tt, 86.6 slow_cold) | core_loop, fast_hot |
| core_startup | within 1% by 200 us | 0.00014 % | startup, slow_cold |
| core_startup, drawn core alone (`signoff/current_core.toml`) | within 1% by 200 us | met at every corner (0.00014 % worst, slow_cold) | startup |
| ctat_copy_supply (the project's own) | at most 0.1% | 0.055% (0.054 tt, 0.055 slow_cold) | core_supply, fast_hot at 37 C |
| core_supply_shift (the project's own) | at most 300 ppm | 104 ppm (86 tt, 72 slow_cold) | core_supply, fast_hot at 37 C |
| core_enable (the project's own) | within 1% 200 us after en | 0.00042 % (within 1% after 99 us; 55 us at tt, 23 us at fast_hot) | enable, slow_cold |
| trimmed_error_37 (the project's own) | within 1.5 C, 20 seeds | missed: 9.89 C worst; 13 of 60 draws outside (with the two fast_hot draws of the rerun below) | trim_search, slow_cold |
| trim_reach_used (the project's own) | at most 80% | missed: 19 of 60 draws outside (same) | trim_search, every corner |
| temperature_error | within 2.0 C | not built (model) | model |
| supply_shift | at most 0.3 C | not built (model); the core and sink alone move mu by at most 104 ppm (about 0.07 C) | model |
| model_agreement | within 2 counts | not built (model) | agreement |
| body_range_error (stretch) | within 0.5 C | not built (model) | model |
| thermal_noise (stretch) | at most 0.05 C rms | not built | noise |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | not built | logic |
| flow_violations, flow_slack_slow, flow_slack_fast | 0, and no negative slack | not built | flow |

The trim search reads mu from the DC currents of the core and sink at the 16 codes at 37 C,
picks the code nearest to the nominal curve, and reads 0, 37 and 70 C with it. The table gives the
CI run of 261e4e5 and, for comparison, the CI run of 27ff10f, before the start-up change. In the
CI run two fast_hot draws found no operating point; with node sets and a pivot threshold in the
trim search's deck (`signoff sim` at each corner, the tree after c7ea3e8) they converge, every
other draw reads the same, and both new draws fall within 1.5 C and 80% of the reach. Two
more sets of 20 seeds (`--seed 2` and `--seed 3`, tt) read 6.7 and 8.4 C one sigma with the
start-up of 5636ee2 (over the 19 and 18 draws whose DC sweep found an operating point) and 5.4 and
5.3 C without it (19 and 20). The start-up is not the cause: its kick sits at 0.5 mV in the worst
draw, and on the schematic core the same 20 draws read exactly the same (6.5 C) with the start-up's
only path into the core (the switch from n2 to e2) disconnected, against 7.6 C for the schematic
of the earlier start-up. The draws differ between the netlists, and the cause of the difference
on the extracted core is not traced.

| Corner | Untrimmed error, range | One sigma | Draws beyond 1.5 C after trim | Worst after trim | Draws at code 0 or 15 |
|---|---|---|---|---|---|
| tt, 261e4e5 | -15.6 to +11.7 C | 7.3 C | 3 of 20 | 7.77 C | 4 of 20 |
| slow_cold, 261e4e5 | -17.4 to +10.2 C | 7.4 C | 7 of 20 | 9.89 C | 4 of 20 |
| fast_hot, 261e4e5 and the tree after c7ea3e8 | -15.6 to +11.3 C | 7.2 C | 3 of 20 | 7.74 C | 4 of 20 |
| tt, 27ff10f | -14.8 to +10.2 C | 5.6 C | 1 of 20 | 6.88 C | 3 of 20 |
| slow_cold, 27ff10f | -16.7 to +8.6 C | 5.7 C | 3 of 20 | 9.31 C | 3 of 20 |
| fast_hot, 27ff10f | -14.7 to +9.8 C | 5.5 C | 1 of 20 | 6.75 C | 3 of 20 |

The drawn core passes KLayout's DRC with zero errors and LVS matches (`signoff run
signoff/current_core.toml --only drc,lvs` on the tree of 5636ee2); it is 150 by 211 um (31,620 um2).
A planted fault (every npn unit's emitter stub drawn at its base's offset) is caught by LVS in CI.
The picture below is drawn by `doc/layout_plot.py` from the GDS of `make layout`.

![Current core layout](doc/current_core_layout.png)

The conversion runs the whole macro on transistors with the control as RTL. It powers the macro up
from zero supply in 10 us and holds rst until 100 us while the core starts, as a power-on reset
would, then converts 256 cycles. The integrator dithers around vcm, and bs changes only at rising
clock edges and holds for whole periods, so every packet is one clock period long; at mu near 0.5
they come in pairs here (`doc/conversion_tt.png`, drawn by `doc/plots.py` from the tt conversion
on the tree of 5636ee2). The three conversions took 841 s (tt), 815 s (slow_cold) and 822 s
(fast_hot), run side by side with other benches.

![Integrator output, summing node and packets at tt](doc/conversion_tt.png)

## Operating point

`.op` of the drawn and extracted current core with its outputs held at their working voltages
(bench `core_op`, tt, commit 403a51a). P and C are the currents of one copy. Over the three
corners at their own temperatures (0 to 70 C) the VBE of Q1 and Q2 lie between 0.42 and 0.60 V
(`core_op`, same commit). That is below the 0.65 to 0.96 V over which the kit's npn13G2 card was fitted, so
every temperature figure rests on the card's extrapolation there.

| Temperature | P | C | mu | VB | VBE of Q1 / Q2 | Core and copies from vdda |
|---|---|---|---|---|---|---|
| 0 C | 78.5 nA | 87.4 nA | 0.473 | 645 mV | 595 / 545 mV | 0.72 uA |
| 37 C | 97.5 nA | 87.4 nA | 0.527 | 591 mV | 534 / 477 mV | 0.82 uA |
| 70 C | 117.0 nA | 87.0 nA | 0.574 | 543 mV | 479 / 416 mV | 0.92 uA |

The sensitivity is 0.00143 of mu per C, about 11.7 counts per C in an 8192-cycle conversion.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda, vssa | supply | 1.14 to 1.32 V analog supply and ground |
| vdd, vss | supply | supply of the conversion control and counter, same range |
| clk | input | 1 MHz clock |
| vcm | input | 0.6 V common mode; it also takes the dumped sink current |
| en | input | low powers down the core, so the OTA loses its bias, and stops the comparator's clock; the control idles |
| rst | input | asynchronous reset of the control, active high |
| trim[3:0] | input | static CTAT trim, code 8 nominal; a higher code raises R2 by one segment a step |
| count[12:0] | output | last conversion result, saturating at 8191 |
| valid | output | high for one clock cycle when count is loaded |

## Blocks

| File | Block |
|---|---|
| `spice/current_core.spice` | PTAT pair with degeneration, PMOS mirror, VB driver with Miller compensation, R2 with the 4-bit trim, replica branch and cascoded P copies, C copies, start-up released by a copy of the pair current, power-down |
| `spice/integrator_ota.spice` | two-stage Miller OTA with self-cascode NMOS, 2 pF Cint, CMOS reset switch and its buffer |
| `spice/comparator.spice` | gated clock buffer, StrongARM latch, NOR set-reset latch, 2 pF on vcm |
| `spice/packet_switches.spice` | cascoded long-channel sink mirroring P + C, steering pair, make-before-break drivers |
| `spice/zamtherm.spice` | the macro: the four blocks, the control's clock buffer, and the control, which the testbench runs from compiled RTL through d_cosim |
| `rtl/zamtherm_control.sv` | en synchroniser, sequencer (idle, settle, clear, convert) and saturating packet counter |
| `spice/current_core_loads.spice` | the drawn core's extracted wire loads per net, for block benches that run the core's schematic |
| `layout/current_core.py` | the current core drawn with gdstk: common-centroid npn13G2 array with a ring of dummies, one interdigitated rhigh array with dummies, common-centroid mirrors, Miller capacitor, labelled ports |
| `model/trim.py`, `model/nominal_curve.py` | the trim procedure (code nearest to the nominal curve at 37 C) and the generator of the nominal transfer curve it reads |

The conversion sequence is: en passes two flops; while it is low the integrator is held in reset
and valid stays low. After rst or a rising en the control waits SETTLE cycles (256) with the
integrator in reset, then repeats conversions of one reset cycle and CYCLES cycles (8192) of
counting bs on the falling clock edge. count is loaded and valid pulses at the end of each.

## Running it

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13 with libvvp, the IHP
SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the sign-off tool
that judges every row. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off;
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

```
make          # one typical whole-circuit conversion; prints the count and mu
make test     # what CI runs before sign-off: the RTL build and the Python tests
make layout   # the current core's GDS under build/layout (needs gdstk from PyPI)
make nominal  # the nominal transfer curve that the trim search reads (model/nominal_curve.csv)
make crossings  # every block's bench once at the four crossings of the ranges, outside CI
```

`benches/clock_phases.sh` counts how often the whole-circuit transient fails over twelve clock
phases, by default up to 30 us into the conversion, from a conversion run that `signoff sim` has
assembled.

`.ci/run` installs the packages, runs `make test`, draws the core with `make layout` and then runs
`signoff run` on every configuration in `signoff/`. A whole run took 828 s on 8 cores at commit
261e4e5, 759 s of it the spec group, where the trim search's 60 draws and the three whole-circuit
conversions run side by side.

## Open items

Everything not yet met or built stands in `signoff/pending`, with its reason and best figure.
The design review and its runs are in `doc/design_review.rst`, and the failures met on the way
in `doc/failures.md`.
