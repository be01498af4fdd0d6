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

Every figure below is from the `signoff run` of CI on a clean clone of commit 2568963, with the
bench and corner that made it; CI gives each row's worst corner, and the values in brackets are
the other corners of the same run. The current core is drawn and extracted (C only) in every analog row,
the other blocks are schematics, and the control runs as RTL in the whole-circuit benches;
`core_loop` alone runs the core's two schematic halves with the drawn core's wiring loads, because
it breaks the core's loop. Rows marked model are 8192-cycle conversions of `model/zamtherm_model.py`
fed by block simulations at the corner and sample of the run. Rows that are not met stand in
`signoff/pending`. The stretch rows gate nothing and are printed as missed.

| Row | Limit | Result | Bench, corner |
|---|---|---|---|
| supply_current | at most 3 uA | 1.249 uA | conversion, tt |
| supply_current_range | at most 3 uA | 1.903 uA (0.938 at slow_cold) | conversion, fast_hot |
| conversion_typical | within 2 counts | 0.68 count | conversion, tt |
| conversion_corners | within 3 counts | 1.29 counts (0.13 at fast_hot) | conversion, slow_cold |
| ota_phase_margin | at least 55 deg | 81.1 deg (86.1 tt, 89.4 slow_cold; 81.0 to 90.4 at the crossings, f973567) | ota_loop, fast_hot |
| core_phase_margin | at least 55 deg | 63.9 deg (77.8 tt, 86.6 slow_cold) | core_loop, fast_hot |
| core_startup | within 1% by 200 us | 0.00014 % | startup, slow_cold |
| core_startup, drawn core alone (`signoff/current_core.toml`) | within 1% by 200 us | met at every corner (0.00014 % worst, slow_cold) | startup |
| ctat_copy_supply (the project's own) | at most 0.1% | 0.055% (0.054 tt, 0.055 slow_cold) | core_supply, fast_hot at 37 C |
| core_supply_shift (the project's own) | at most 300 ppm | 98 ppm (86 tt, 78 slow_cold) | core_supply, fast_hot at 37 C |
| core_enable (the project's own) | within 1% 200 us after en | 0.00042 % | enable, slow_cold |
| untrimmed_spread (the project's own) | at most 2.0 C one sigma, 20 seeds | missed: 7.41 C one sigma at slow_cold (7.33 tt, 7.21 fast_hot; CI run of d6ef13c, drawn core), the spread of the same draws as trimmed_error_37 | trim_search, slow_cold |
| trimmed_error_37 (the project's own) | within 1.5 C, 20 seeds | missed: 9.89 C worst; 47 of 60 draws within (tt 17, slow_cold 13, fast_hot 17) | trim_search, slow_cold |
| trim_reach_used (the project's own) | at most 80% | missed: 41 of 60 draws within (tt 13, slow_cold 15, fast_hot 13) | trim_search, every corner |
| temperature_error | within 2.0 C, 20 seeds | missed: 8.93 C worst; 12 of 60 draws beyond 2 C (tt 3, slow_cold 6, fast_hot 3); without mismatch 0.50 C (tt), 0.99 C (slow_cold), 0.85 C (fast_hot) | model, slow_cold sample 4 |
| supply_shift | at most 0.3 C | 0.085 C, one count (0 at slow_cold) | model, tt and fast_hot |
| model_agreement | within 2 counts | met: 1 count (0 at tt and fast_hot) | agreement, slow_cold |
| body_range_error (stretch) | within 0.5 C | missed: 0.565 C (0.460 tt, 0.550 fast_hot) | model, slow_cold |
| thermal_noise (stretch) | at most 0.05 C rms | missed: 0.069 C rms (0.060 tt, 0.052 fast_hot), an estimate that holds the core's flicker noise from 1 Hz; the white part alone is 0.013 C rms | noise, slow_cold |
| logic_bench | 0 failures | 0 failures in 967,000 checks (`signoff sim`, tree after c6a5dc3 with the rotation pointer and reset synchroniser) | logic |
| logic_reset | 0 unknown outputs | 0 in 169,480 samples (same run) | logic |
| flow_violations | 0 | 0 | flow |
| flow_slack_slow | no negative slack | 0.353 ns (`signoff sim`, tree after c6a5dc3 with the rotation pointer and reset synchroniser) | flow |
| flow_slack_fast | no negative slack | 0.118 ns (same run) | flow |

The model's error rows miss for the reason the trim search gives, case F1 of the design review:
the core's mismatch spreads the untrimmed reading by 7.0 to 7.2 C one sigma (-16.6 to +12.2 C over
the 60 draws), and 14 of the 60 draws need a code beyond 0 or 15. Of the 12 draws beyond 2 C, 10
sit at code 0 or 15. The other two (slow_cold samples 12 and 16) are within reach: their trim
leaves 0.55 C at 37 C, and their slope over 0 to 70 C, which a one-point trim does not touch, adds
about 1.6 C at 70 C. Within reach the worst draw reads 1.27 C (tt), 2.14 C (slow_cold) and 1.10 C
(fast_hot). The supply row reads one count or none, because the model's readings are whole counts
and one count is 0.085 C.

The one-sigma column divides by the 20 draws; the untrimmed_spread row divides by 19 (sample
sigma), so the same draws read 7.33, 7.41 and 7.21 C there.

| Corner | Untrimmed error, range | One sigma | Draws beyond 2 C after trim | Worst after trim | Draws at code 0 or 15 |
|---|---|---|---|---|---|
| tt | -14.9 to +12.2 C | 7.1 C | 3 of 20 | 7.23 C | 5 of 20 |
| slow_cold | -16.6 to +11.0 C | 7.2 C | 6 of 20 | 8.93 C | 4 of 20 |
| fast_hot | -15.1 to +11.6 C | 7.0 C | 3 of 20 | 7.37 C | 5 of 20 |

The trim search reads mu from the DC currents of the core and sink at the 16 codes at 37 C, picks
the code nearest to the nominal curve, and reads 0, 37 and 70 C with it; its untrimmed spread is
the model's (7.0 to 7.2 C one sigma, -17.4 to +11.7 C), and its misses are the same draws. One tt
draw (sample 9) and two of the model's (tt and slow_cold, sample 20) found their operating point
only on the retry with more Newton iterations (doc/failures.md).

The model and the transistors agree: the agreement bench runs the conversion bench's own deck for
256 cycles from reset and the model from the same corner's block simulations at trim code 8. The
noise bench is an estimate from `.noise` at the operating point (ngspice has no periodic noise
analysis), referred to the count through the conversion's own filter; the flicker noise of the
core's mirrors sets it, and the sink's switching and the comparator's decision noise are not in
it. The logic bench runs the control's testbench at four pairs of SETTLE and CYCLES (2/10, 3/17, 4/256 and
the product's 256/8192), checking the count, each rotation state's share of a conversion and the
pointer after rst and en, and the reset test with the product's values. The flow places and routes
the control with the kit's stock OpenROAD flow and reads the slack with a 5% derate at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) libraries; KLayout's density and fill checks of the flow
were not run.

The drawn core passes KLayout's DRC with zero errors and LVS matches (`signoff run
signoff/current_core.toml --only drc,lvs` on the tree of 5636ee2); it is 150 by 211 um (31,620 um2).
A planted fault (every npn unit's emitter stub drawn at its base's offset) is caught by LVS in CI.
The picture below is drawn by `doc/layout_plot.py` from the GDS of `make layout`.

![Current core layout](doc/current_core_layout.png)

The rotating core is drawn by the same script (`python3 layout/current_core.py --cell
current_core_rotating build/layout/current_core_rotating.gds`): 174 by 409 um (71,130 um2), most of
it routing channels, with DRC clean and LVS matching 716 devices and 22 ports (`signoff run` of a
scratch configuration of kind analog under build/ with `--only drc,lvs`, working tree after 0651a7a).
Each group's eight units sit on two orbits of four mirrored positions, so every group's centroid is
the array's. On its extracted netlist the state decks do not yet solve (doc/failures.md).

![Rotating core layout, first cut](doc/current_core_rotating_layout.png)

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
| `layout/current_core.py` | the current core drawn with gdstk: each group's eight npn13G2 units on two orbits of four mirrored positions about the array's centre, inside a ring of dummy units held at a small forward bias; the four-unit blocks of R1 and Ra interdigitated about one centre in an rhigh array with dummies; common-centroid mirrors; each group's logic and switches in rows above the array; Miller and cascode decoupling capacitors; labelled ports |
| `model/trim.py`, `model/nominal_curve.py` | the trim procedure (code nearest to the nominal curve at 37 C) and the generator of the nominal transfer curve it reads |
| `model/zamtherm_model.py` | the conversion model: the integrator's charge cycle by cycle over 8192 cycles, with P, the packet, leakage, pair charge, offset and noise, the trim and the error figures |
| `model/blocks.py` | the block simulations that give the model its parameters at the run's corner and sample: DC sweeps of the core and sink, leakage, one short switching transient, the comparator's offset and the OTA's noise |
| `model/ngspice.py` | one batch run of ngspice with its log check and the DC decks' retry, shared by the trim search, the model's blocks, the noise estimate and the agreement bench |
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

`.ci/run` installs the packages, runs `make test`, draws the core with `make layout` and then runs
`signoff run` on every configuration in `signoff/`. A whole run took about 1,530 s on 8 cores at
commit 2568963, 1,418 s of it the spec group, where the 60 draws of the trim search and of the
model, the three whole-circuit conversions and the three agreement conversions run side by side.

## Open items

Everything not met stands in `signoff/pending`, with its reason and best figure: the rows
temperature_error, trimmed_error_37 and trim_reach_used, all three under case F1 of the design
review after three recorded attempts on the core, and untrimmed_spread, the project's row on the
core's untrimmed spread, which the rotation of the npn groups (case M1) is to bring within 2 C.
The control already steps the rotation pointer, and the rotating core stands beside the macro's
own core in `spice/current_core_rotating.spice`, drawn with DRC and LVS clean but not yet in the
macro. Its own trim search (`make rotation`, schematic, 20 samples a corner) reads 1.6 to 1.7 C
one sigma untrimmed and at most 1.46 C after trim (doc/design_review.rst, Mismatch budget), within
the three rows, and its model reads at most 0.73 C at tt and 1.48 C at slow_cold after trim.
What keeps it out of the macro: its DC decks do not yet converge on its extracted core, its model
takes about 6 CPU minutes a sample, the agreement bench does not yet step through its states, and
the check of junction leakage (gmin 1e-12 against 1e-15) moves its reading by up to 0.35 C.
CI's last line for zamtherm is therefore SIGNOFF OPEN, not SIGNOFF PASS, and the macro is not
signed off. The stretch rows body_range_error and thermal_noise miss and gate nothing. What was
not simulated: the control's routed netlist with
the analog blocks, and an 8192-cycle conversion on transistors (those figures come from the model,
which the agreement bench checks on 256 cycles). The datasheet is `doc/datasheet.md`; the design
review and its runs are in `doc/design_review.rst`, and the failures met on the way in
`doc/failures.md`.
