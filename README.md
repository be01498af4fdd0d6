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

The figures below come from the one whole CI run of commit e0bffaa (`.ci/run` on a clean clone
with an empty HOME), which was stopped unfinished after 2,325 s and 86 CPU minutes, and from
`signoff sim` runs named beside them. The current core is the rotating core, drawn and extracted
(C only); the other blocks are schematics, and the control runs as RTL in the whole-circuit
benches. `core_loop` runs the core's two schematic halves with the drawn core's wiring loads,
because it breaks the core's loop. Every row that the run did not measure, or that missed, stands
in `signoff/pending` with its reason and best figure.

| Row | Limit | Result | Bench, corner, run |
|---|---|---|---|
| supply_current | at most 3 uA | 1.397 uA | conversion, tt, CI of e0bffaa |
| supply_current_range | at most 3 uA | 2.270 uA at fast_hot; 1.042 uA at slow_cold (`signoff sim`, tree before e0bffaa) | conversion |
| conversion_typical | within 2 counts | missed: 2.99 counts (143 against 256 mu = 140.0) | conversion, tt, CI of e0bffaa |
| conversion_corners | within 3 counts | 1.66 counts at fast_hot (CI of e0bffaa); missed at slow_cold: 3.59 counts (`signoff sim`, tree before e0bffaa), and the CI run stopped at 5.26 us with "Timestep too small" | conversion |
| core_phase_margin | at least 55 deg | 62.10 deg (71.92 tt, 77.54 slow_cold), worse of state 0 and state 3 | core_loop, fast_hot, CI of e0bffaa |
| ota_phase_margin | at least 55 deg | 76.79 deg at fast_hot, 82.84 deg at tt; no operating point at slow_cold within the time-out | ota_loop, CI of e0bffaa |
| core_startup | within 1% by 200 us | 0.0227 % (0.00082 tt, 8.0e-6 fast_hot) | startup, slow_cold, CI of e0bffaa |
| temperature_error, supply_shift, trim rows, model_agreement, noise | | not measured: every model draw ran 30 minutes without finishing (H1, H7 below) | model |
| logic_bench, logic_reset | 0 | 0 failures in 1,376,138 checks, 0 unknown in 169,480 samples | logic, `signoff sim` on the RTL of e0bffaa |
| flow_violations, flow_slack_slow, flow_slack_fast | 0, no negative slack | 0; 0.3334 ns; 0.1085 ns | flow, `signoff sim` on the RTL of e0bffaa |

The conversion rows read high because of the rotation. The 256-cycle conversion steps the npn
groups every 25.6 cycles, 32 times as often as the product's 8192-cycle conversion, and each step
leaves P above its DC value for tens of microseconds. The first state, which follows no step,
reads the DC mu, and every later state reads high (case H4 of `doc/design_review.rst`). Without
mismatch every state has the same DC mu to within 1 ppm (extracted core, tt). Stepped every
25.6 us, the drawn core's states move about 38 fC each step and their mean lies 1.4% (slow_cold)
and 0.87% (fast_hot) above the DC mu (`make review`, 1a04661). The model carries
the step's charge and agreed with the transistors within one count at tt (142 against 143).

The model and trim rows were not measured on the drawn core. Their best figures are the rotating
core's own trim search and model on the schematic, 20 samples a corner (tree after 0651a7a):
1.63, 1.66 and 1.58 C one sigma untrimmed at tt, slow_cold and fast_hot, at most 1.46 C after the
trim, and a model error after trim of at most 0.73 C (tt) and 1.48 C (slow_cold).

`make review` on 1a04661 also closes two cases on the drawn core. With every sel line low, P, C and
the supply current lie within 0.001% of state 0's at tt and slow_cold (H3). From gmin 1e-12 to
1e-15 S, the nominal draw's error after its own trim moves by at most 0.034 C at 0 and 70 C, at tt
and fast_hot (H6).

### CI time

The whole CI run of e0bffaa did not fit. It was stopped after 2,325 s on 8 cores and 86 CPU
minutes (user plus system time of `.ci/run`), with the spec group's conversions at tt and
fast_hot done and the first model draws 30 minutes old without a result. Each model draw on the extracted
core took more than 30 minutes beside seven other runs, against a budget of 1.2 CPU minutes,
because its state decks at 50 C and above fall to gmin stepping (case H1). A tt conversion takes
28 CPU minutes alone (53 before the late clock and the edge step limit), so the six transistor
conversions of the conversion and agreement benches need about 150 to 170 CPU minutes, which
leaves about 70 of the 240 CPU minutes for the 60 model draws and every other bench. Neither
budget, 35 minutes on 8 cores or 240 CPU minutes, is met yet.

### Layout

The drawn core passes KLayout's DRC with zero errors and LVS matches 748 devices and 22 ports
(`signoff run signoff/current_core.toml --only drc,lvs` on e0bffaa); it is 188.4 by 430.8 um
(81,181 um2), most of it routing channels. Each group's eight units sit on two orbits of four
mirrored positions, so every group's centroid is the array's. The 46 dummy units around them are
tied to vssa (80,455 um2 with them tied, `signoff run signoff/current_core.toml` after 9623785).
A planted fault (every npn unit's emitter stub drawn at its base's offset) is caught by LVS. The
picture is drawn by `doc/layout_plot.py` from the GDS of `make layout`.

![Current core layout](doc/current_core_layout.png)

The conversion powers the macro up from zero supply in 10 us and holds rst until 150 us, by which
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
| rst | input | reset of the control, active high: clears every register at once and is released through two flops on clk |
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
extracted` and then runs `signoff run` on every configuration in `signoff/`. Its time on commit e0bffaa is under Results,
CI time: it did not finish.

## Open items

The macro is not signed off. The rotating core is the macro's core, drawn and extracted. The
model's draws on the extracted core had fallen to gmin stepping at fast_hot; the cause was the node
set on kd, the dummy units' bias node, which the model's state decks now leave to Newton (three
fast_hot draws ran with no gmin stepping, 183 CPU seconds each, signoff sim on the tree after
8585095). The slow_cold conversion, stopped at 5.26 us of a 10 us supply ramp by a NaN in the kit's
npn13G2 at XQcd, runs through with a 5 us ramp (3.59 counts, 1.042 uA, same tree). Still open: the
conversion rows miss from the rotation's step charge in the 256-cycle conversion (case H4), the OTA
loop at slow_cold finds no operating point within its time-out, trimmed_error_37
misses at slow_cold (1.557 C), untrimmed_spread read 2.17 C one sigma over 4 samples at tt
(model bench, signoff sim), the core_supply deck finds no operating point on the drawn core at
any corner, and no whole CI has run on this tree, so its time against 35 minutes
and 240 CPU minutes is not known (by the runs above the model's 60 draws alone take about 180 CPU
minutes, and the six transistor conversions of the conversion and agreement benches about 150).
Each open row stands in `signoff/pending` with its best figure. Cases H2, H5 and H9
(the supply term of the emitter switches, the resistors' area and the trim's shape) are the next
round. What was not simulated: the control's routed netlist with the analog blocks, and an
8192-cycle conversion on transistors. The datasheet is `doc/datasheet.md`; the design review and
its runs are in `doc/design_review.rst`, and the failures met on the way in `doc/failures.md`.
