# zamtherm

zamtherm is a body-temperature sensor macro for a wearable patch chip on IHP SG13G2. It turns the
die temperature into a 13-bit count by charge balancing: a PTAT current P flows into an integrator
all the time, and whenever a clocked comparator finds the integrator past its threshold, one packet
of the PTAT-plus-CTAT sum current P + C, one clock period long, is taken out. Over 8192 cycles of a
1 MHz clock the count follows 8192 mu with mu = P / (P + C), because the residue stays on the
integrating capacitor, and neither the capacitor nor the threshold enters the result. On
transistors the count reads slightly above 8192 mu of the DC currents, because each packet carries
less than the DC sink current. The summing node moves between cycles with and without a packet, and
the sink's tail follows it. That offset changes little from 0 to 70 C, so the one-point trim takes
it out. The macro runs from 1.14 to 1.32 V and is specified for under 3 uA and for an error within
2 C from 0 to 70 C after a one-point trim.

The technique follows the charge-balance conversion of "Characterization of a Wide
Dynamic-Range, Radiation-Tolerant Charge-Digitizer ASIC for Monitoring of Beam Losses"
(section on the conversion principle).

```
                vdda                           vcm (0.6 V, through 10 kOhm)
                 |                              |          \
  +--------------+---------------+         +----+-----+      \ dump
  | current_core                 |  P      | integ-   |       \
  | ten groups G0..G9 of 8 npn   |-------->| rator    |--vint-->[comparator]--bs--+--> zamtherm_control
  | sel k high: Gk is Q1, G(k+1) |  P + C  | OTA +    |    StrongARM + SR latch   |    (SystemVerilog)
  |   the replica, the rest Q2   |-->[sink]| Cint 2pF |<--------------------------+    count[12:0], valid
  | P = dVBE/R1, C = VB/R2       | packet  +----------+  packet_switches (bs)           int_reset
  | chop swaps MP5 with the C    | switches     ^ int_reset <-------------------------------+
  |   copy, and the two P copies |                                                         |
  | trim[3:0], start-up, enable  |<---------------- sel[9:0] (one-hot), chop --------------+
  +------------------------------+
```

## Results

The figures below come from the whole CI run of commit b107a62 (`.ci/run` on a clean clone with
an empty HOME), unless another run is named beside them. The current core is the rotating core,
drawn, with the netlist of `make extracted`: Magic's extraction (C only) with the schematic's
selft=0 on every npn13G2 and without the dummy units tied to vssa. The other blocks are
schematics, and the control runs as RTL in the whole-circuit benches. `core_loop` runs the core's
two schematic halves with the drawn core's wiring loads, because it breaks the core's loop.
Every row that missed, or that the run could not measure, stands in `signoff/pending` with its
reason and best figure.

| Row | Limit | Result | Bench, corner |
|---|---|---|---|
| supply_current | at most 3 uA | 1.396 uA on vdda; the control's current on vdd has not been simulated | conversion, tt |
| supply_current_range | at most 3 uA | 2.270 uA on vdda at fast_hot (1.042 uA at slow_cold); vdd not simulated | conversion |
| conversion_typical | within 2 counts | 1.995 counts (142 against 256 mu = 140.0) | conversion, tt |
| conversion_corners | within 3 counts | missed: 3.594 counts at slow_cold (133 against 129.4); 1.66 counts at fast_hot | conversion |
| core_phase_margin | at least 55 deg | 62.10 deg (71.92 tt, 77.54 slow_cold), worse of state 0 and state 3 | core_loop, fast_hot |
| ota_phase_margin | at least 55 deg | 76.75 deg at fast_hot; no working operating point at tt (the transient start's point reads -2.5 dB of loop gain at 10 Hz) or at slow_cold (none found) | ota_loop |
| core_startup | within 1% by 200 us | 0.0288 % (0.00083 tt, 9.8e-6 fast_hot) | startup, slow_cold |
| core_enable | within 1% from 200 us | 0.360 % (0.0008 tt, 1.4e-6 fast_hot) | enable, slow_cold |
| ctat_copy_supply | at most 0.1 % | missed: 0.130 % (0.121 tt, 0.122 slow_cold) | core_supply, fast_hot, 37 C |
| core_supply_shift | at most 300 ppm | missed: 310 ppm (196 tt, 164 slow_cold) | core_supply, fast_hot, 37 C |
| temperature_error | within 2 C | 1.665 C worst at slow_cold (0.71 tt, 1.03 fast_hot); tt sample 16 gave no value | model, 20 samples a corner |
| trimmed_error_37 | within 1.5 C | missed: 1.503 C at slow_cold, sample 9 (0.72 tt, 1.17 fast_hot); tt sample 16 gave no value | model |
| untrimmed_spread | at most 2.0 C one sigma | 1.24 C (tt, 19 samples), 1.24 C (slow_cold), 1.16 C (fast_hot), the model's error against the nominal curve from the DC currents | model |
| trim_reach_used | at most 80 % | 57.1 % worst (slow_cold) | model |
| supply_shift | at most 0.3 C | 0.259 C worst (tt and fast_hot) | model |
| body_range_error (stretch) | within 0.5 C | missed: 0.728 C worst (slow_cold sample 5) | model |
| thermal_noise (stretch) | at most 0.05 C rms | missed: 0.0605 C rms at tt, 0.0518 C rms at fast_hot; no value at slow_cold (the noise deck's temperature sweep finds no operating point) | noise |
| model_agreement | within 2 counts | 1 count worst: model 142 against transistors 142 at tt, 132 against 133 at slow_cold, 156 against 157 at fast_hot | agreement |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | logic |
| flow_violations, flow_slack_slow, flow_slack_fast | 0, no negative slack | 0; 0.3334 ns; 0.1085 ns | flow |

Besides the packet offset of the first paragraph, the conversion rows read high because of the
rotation. The 256-cycle conversion steps the npn groups every 25.6 cycles, 32 times as often as the
product's 8192-cycle conversion, and each step leaves P above its DC value for tens of
microseconds. In the first state, which follows no step, the core's currents give the DC mu, and in
every later state they give a higher one (case H4 of `doc/design_review.rst`). Stepped every 25.6
us, the drawn core's states move about 38 fC each step and their mean lies 1.4% (slow_cold) and
0.87% (fast_hot) above the DC mu (`make review`, 1a04661). The typical count now lies within its
row, at its edge (142 against 140.0).

`make review` on 1a04661 also closes two cases on the drawn core. With every sel line low, P, C and
the supply current lie within 0.001% of state 0's at tt and slow_cold (H3). From gmin 1e-12 to
1e-15 S, the nominal draw's error after its own trim moves by at most 0.034 C at 0 and 70 C, at tt
and fast_hot (H6). Neither was run again on the project's extraction.

### CI time

The whole CI run of 277f7f3 on a clean clone with an empty HOME took 7,624 s on 8 cores and 601 CPU
minutes (35,898 s user and 173 s system time of `.ci/run` and its children, `/usr/bin/time`),
against 35 minutes and 240 CPU minutes: 3.6 times over on wall time and 2.5 times on CPU. It exited
0. current_core was SIGNOFF PASS (lock N/A, because the clone had no shared lock beside it), and
zamtherm was SIGNOFF OPEN, every failure standing in `signoff/pending`, with the spec group at
5,340 s and the faults at 2,128 s. The model's and the transistors' figures equal those of the run
of b107a62 in the table above. For the stretch row body_range_error signoff prints 0.556 C, the
worst of the three draws without mismatch (tt), while the table gives the worst over the mismatch
samples, 0.728 C (slow_cold sample 5), which this run printed again. The 60 model draws, the six
transistor conversions of the conversion and agreement benches (about 25 CPU minutes each), and
three 30-minute time-outs (tt sample 16 of the model, the OTA loop at slow_cold, and the same loop
again under its planted fault) take most of the time. On 2 cores this CI would take well over two
hours.

### Layout

The drawn core passes KLayout's DRC with zero errors and LVS matches 748 devices and 22 ports
(`signoff run signoff/current_core.toml --only drc,lvs` on e0bffaa); it is 188.4 by 430.8 um
(81,181 um2), most of it routing channels. Each group's eight units sit on two orbits of four
mirrored positions, so every group's centroid is the array's. The 46 dummy units around them are
tied to vssa (80,455 um2 with them tied, `signoff run signoff/current_core.toml` after 9623785).
A planted fault (every npn unit's emitter stub drawn at its base's offset) is caught by LVS. The
picture is drawn by `doc/layout_plot.py` from the GDS of `make layout`.

![Current core layout](doc/current_core_layout.png)

The conversion powers the macro up from zero supply in 5 us and holds rst until 150 us, by which
the drawn core's currents are within 0.1% of final at slow_cold (136 us, startup bench), then
converts 256 cycles. The clock stays low until 146 us. `doc/conversion_tt.png` is from an earlier
core and has not been redrawn.

## Operating point

`.op` of the drawn and extracted current core in state 0 with its outputs held at their working
voltages (bench `core_op`, tree of e0bffaa), each corner at its own temperature. The operating
point is reached through ngspice's dynamic gmin stepping at every corner (case H1).

| Corner | P | C | mu |
|---|---|---|---|
| tt, 27 C | 105.84 nA | 87.675 nA | 0.54694 |
| slow_cold, 0 C | 72.253 nA | 70.695 nA | 0.50545 |
| fast_hot, 70 C | 178.88 nA | 115.92 nA | 0.60677 |

The nominal curve (`model/nominal_curve.csv`, `make nominal` on the drawn core) runs from mu
0.50724 at 0 C through 0.56116 at 37 C to 0.60633 at 70 C, about 0.00141 of mu per C.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda, vssa | supply | 1.14 to 1.32 V analog supply and ground |
| vdd, vss | supply | supply of the conversion control and counter, same range |
| clk | input | 1 MHz clock |
| vcm | input | 0.6 V common mode; it also takes the dumped sink current |
| en | input | low powers down the core, so the OTA loses its bias, and stops the comparator's clock; the control idles |
| rst | input | reset of the control, active high: clears every register at once and is released through two flops on clk. It must be asserted after power-up. Without it the control can power up in its conversion state and raise valid with whatever its counter held, so the first count can be wrong |
| trim[3:0] | input | static CTAT trim, code 8 nominal; a higher code raises R2 by one segment a step |
| count[12:0] | output | last conversion result, saturating at 8191 |
| valid | output | high for one clock cycle when count is loaded |

## Blocks

| File | Block |
|---|---|
| `spice/current_core.spice` | ten groups of eight npn13G2 units whose roles (Q1, replica, Q2) rotate with the control's sel lines, each with collector cascodes, emitter switches and a role hold that makes before it breaks; a decode that gives state 0's roles when no sel line is high; R1 and Ra of four-unit blocks returned through a common unit; the loop mirror, MP5 against the packet's C copy and the two cascoded P copies, chopped by chop; VB driver with Miller compensation, R2 with the 4-bit trim, decoupled cascode bias, start-up released by a copy of the pair current, power-down. The halves `current_core_pair` and `current_core_bias` meet at n2, where the loop bench breaks the loop |
| `spice/integrator_ota.spice` | two-stage Miller OTA with self-cascode NMOS, 2 pF Cint, CMOS reset switch and its buffer |
| `spice/comparator.spice` | gated clock buffer, StrongARM latch, NOR set-reset latch, 2 pF on vcm |
| `spice/packet_switches.spice` | cascoded long-channel sink mirroring P + C, steering pair, make-before-break drivers |
| `spice/zamtherm.spice` | the macro: the four blocks, the control's clock buffer, and the control, which the testbench runs from compiled RTL through d_cosim |
| `rtl/zamtherm_control.sv` | reset and en synchronisers, sequencer (idle, settle, clear, convert), saturating packet counter, and the ten-state rotation pointer of the npn groups: one-hot sel, reloaded with state 0 whenever it is not one-hot, and chop decoded from it |
| `model/rotation.py` | the rotation states' sel and chop sources, and each state's operating-point start taken from state 0's solution with the groups moved on |
| `spice/current_core_loads.spice` | the drawn core's extracted wire loads per net, for block benches that run the core's schematic |
| `layout/current_core.py` | the current core drawn with gdstk: each group's eight npn13G2 units on two orbits of four mirrored positions about the array's centre, inside a ring of dummy units tied to vssa; the four-unit blocks of R1 and Ra interdigitated about one centre in an rhigh array with dummies; common-centroid mirrors; each group's logic and switches in rows above the array; Miller and cascode decoupling capacitors; labelled ports |
| `layout/extracted.py` | the project's extraction: Magic's netlist of the drawn core with the schematic's selft=0 on every npn13G2 (Magic leaves it out, and the kit's default puts a thermal node in each unit) and without the devices whose terminals all share one net, the tied dummies, as LVS drops them |
| `model/trim.py`, `model/nominal_curve.py` | the trim procedure (code nearest to the nominal curve at 37 C) and the generator of the nominal transfer curve it reads |
| `model/zamtherm_model.py` | the conversion model: the integrator's charge cycle by cycle over 8192 cycles, with P, the packet, leakage, pair charge, offset and noise, the trim and the error figures |
| `model/blocks.py` | the block simulations that give the model its parameters at the run's corner and sample: DC sweeps of the core and sink, leakage, one short switching transient, the comparator's offset and the OTA's noise |
| `model/ngspice.py` | one batch run of ngspice with its log check and the DC decks' retry, shared by the model's blocks, the noise estimate and the agreement bench |
| `model/dc.py` | the DC decks of the core and sink in each rotation state, each started once from state 0's solution, which serve the trim and the model alike |
| `model/noise_spectra.py` | the noise estimate: `.noise` densities of the integrator and core referred to the count through the conversion's own filter |
| `tests/logic/` | the control's self-checking testbench around a reference count, and its reset test, run in Icarus |
| `flow/` | the kit's stock OpenROAD flow for ihp-sg13g2 on the control, with the slack at the slow and fast corners |
| `doc/datasheet.md` | the macro's datasheet, with plots drawn by `doc/datasheet_plots.py` |

The conversion sequence is: en passes two flops; while it is low the integrator is held in reset
and valid stays low. After rst or a rising en the control waits SETTLE cycles (256) with the
integrator in reset, then repeats conversions of one reset cycle and CYCLES cycles (8192) of
counting bs on the falling clock edge. count is loaded and valid pulses at the end of each.

## Running it

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13 with libvvp, the IHP
SG13G2 kit under `$PDK_ROOT`, OpenROAD-flow-scripts with OpenROAD, Yosys and KLayout under
`$FLOW_HOME`, Python 3 with NumPy, gdstk and pytest, and `signoff`, the sign-off tool
that judges every row. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off;
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

```
make          # one typical whole-circuit conversion, after the RTL build and the core's layout
make test     # what CI runs before sign-off: the RTL build, the Python packages and the tests
make layout   # the current core's GDS under build/layout
make extracted  # the netlist the macro simulates: Magic's extraction of the core, with selft=0 and no dummies
make nominal  # the nominal transfer curve that the trim reads (model/nominal_curve.csv)
make crossings  # every block's bench once at the four crossings of the ranges, outside CI
make flow     # the stock OpenROAD flow of the control under build/flow
make budget   # the untrimmed spread at tt with mismatch in one class of devices at a time
make review   # the ten states in one transient, the gmin check and the core with no sel line high
```

`doc/datasheet_plots.py` draws the datasheet's plots from a `signoff run` folder; it needs
matplotlib, which CI does not install.

`benches/clock_phases.sh` counts how often the whole-circuit transient fails over twelve clock
phases, by default up to 30 us into the conversion, from a conversion run that `signoff sim` has
assembled.

`.ci/run` installs the packages, runs `make test`, draws and extracts the core with `make
extracted` and then runs `signoff run` on every configuration in `signoff/`. Its time on commit 277f7f3 is under Results,
CI time.

## Open items

The macro is not signed off. The rotating core is the macro's core, drawn, and the macro simulates
the project's extraction of it (`make extracted`): Magic's netlist carried every npn13G2 with the
kit's self-heating on, which sent the core's decks to NaN, and the dummy units biased on kd
stalled the solver, so the extraction adds the schematic's selft=0 and drops the dummies, now tied
to vssa. With it the core_supply deck finds its operating point at every corner, and 59 of the 60
model draws ran with no gmin stepping. Still open, each in `signoff/pending` with its best figure:
the slow_cold conversion reads 3.59 counts high from the rotation's step charge (case H4); the OTA
loop has no working operating point at tt and slow_cold, so its planted fault cannot be judged;
trimmed_error_37 misses at slow_cold by 0.003 C (case H5); the C copy moves 0.12 to 0.13% with
supply against 0.1%, and mu 310 ppm at fast_hot against 300 ppm (case H2); and one tt draw
(sample 16) found no operating point at one step of a state's DC sweep and ran past its time-out.
CI does not fit its budget (CI time above). Cases H2, H5 and H9 (the supply term of the emitter
switches, the resistors' area and the trim's shape) are the next round. What was not simulated:
the control's routed netlist with the analog blocks, and an 8192-cycle conversion on transistors.
The datasheet is `doc/datasheet.md`; the design review and its runs are in
`doc/design_review.rst`, and the failures met on the way in `doc/failures.md`.
