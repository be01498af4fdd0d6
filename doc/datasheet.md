# zamtherm temperature sensor macro

zamtherm is a body-temperature sensor macro for IHP SG13G2. It converts the die temperature into a
13-bit count by charge balancing. A PTAT current P flows into an integrator all the time, and
whenever a clocked comparator finds the integrator past its threshold, one packet of the sum
current P + C, one clock period long, is taken out. After 8192 cycles of a 1 MHz clock the count
follows 8192 mu with mu = P / (P + C), because the residue stays on the integrating capacitor. On
transistors it reads slightly above 8192 mu of the DC currents, because each packet carries less
than the DC sink current, and the one-point trim takes that offset out. One trim at 37 C sets a
4-bit CTAT code. From a 1.14 to 1.32 V supply, vdda draws 1.40 uA at tt (2.27 uA at fast_hot). The
control's current on vdd has not been simulated, because the control runs as RTL in every
whole-circuit testbench. Ten groups of eight npn units take turns in the roles of the PTAT pair,
stepped by the control nine times a conversion, so their mismatch averages out.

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

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdda, vssa | supply | analog supply and ground |
| vdd, vss | supply | supply of the control and counter |
| clk | input | conversion clock |
| vcm | input | 0.6 V common mode of the integrator and comparator; it sinks the dumped packet current |
| en | input | high to run; low powers the core down, stops the comparator's clock and holds the control idle |
| rst | input | reset of the control, active high: clears every register at once and is released through two flops on clk. It must be asserted after power-up. Without it the control can power up in its conversion state and raise valid with whatever its counter held, so the first count can be wrong |
| trim[3:0] | input | static CTAT trim code, 8 is nominal |
| count[12:0] | output | result of the last conversion, saturating at 8191 |
| valid | output | high for one clock cycle when count is loaded |

## Operating conditions

| Quantity | Min | Typ | Max | Unit | Note |
|---|---|---|---|---|---|
| vdda, vdd | 1.14 | 1.2 | 1.32 | V | |
| Temperature | 0 | | 70 | C | range of the accuracy rows |
| clk frequency | | 1.0 | | MHz | the figures hold at 1 MHz: each cycle takes P T in and a packet takes (P + C) T out, so T cancels in mu, but the leakage and the switching charge of each pair are fixed charges against P T |
| clk source | | | 1 | kOhm | 5 ns edges; the testbenches drive it so |
| vcm | | 0.6 | | V | from a source of at most 10 kOhm |
| vcm sink current | | 185 | 271 | nA | the sink current while no packet flows (P + C; 271 nA at fast_hot, 70 C) |
| Conversion time | | 8193 | | cycles | one reset cycle and 8192 counting cycles |
| Settling after en or rst | 256 | | | cycles | the control waits SETTLE cycles before the first conversion |

## Transfer curve

The nominal transfer curve is the table `model/nominal_curve.csv`, mu against temperature from
-20 to 90 C in 5 C steps at trim code 8, 1.2 V and tt, with the drawn core. `make nominal`
generates it with `model/nominal_curve.py`, which simulates the core and sink from their DC
currents. On transistors the count reads slightly above 8192 mu of these DC currents, because
each packet carries less than the DC sink current. The summing node moves between cycles with and
without a packet, and the sink's tail follows it. The offset changes little from 0 to 70 C, so the
one-point trim takes it out. A reading is the temperature at which the table reaches count / 8192,
interpolated linearly between its points. mu rises from 0.5072 at 0 C to 0.6063 at
70 C, about 0.00142 per C or 11.6 counts per C (rotating core drawn, `make nominal` on e0bffaa).

| Temperature (C) | 0 | 10 | 20 | 30 | 37 | 40 | 50 | 60 | 70 |
|---|---|---|---|---|---|---|---|---|---|
| mu | 0.5072 | 0.5221 | 0.5368 | 0.5512 | 0.5612 | 0.5654 | 0.5793 | 0.5930 | 0.6063 |
| count | 4155 | 4277 | 4397 | 4515 | 4597 | 4632 | 4746 | 4858 | 4967 |

The plot below is of the former core's curve and has not been redrawn.

![Count against temperature](transfer_curve.png)

## Trim procedure

At 37 C the part is converted once at each of the 16 trim codes. The code whose reading lies
nearest to 37 C is kept; of two codes equally near, the one nearer to code 8 is kept. A higher
code raises R2 by one segment, which lowers C and raises the reading by about 1.2 C. Every
reading, trimmed or not, is converted with the one nominal curve. `model/trim.py` holds the
procedure, and the model and the trim search both call it.

## Results

The macro's core is now the rotating core. Its figures are in the README (Results), from the CI run
of b107a62 on the project's extraction of the drawn core: 1.396 uA at tt and 2.270 uA at fast_hot
on vdda while converting; 1.995 counts at tt, 3.594 at slow_cold and 1.66 at fast_hot against 256
mu; after trim within 1.665 C worst over 59 of the 60 draws, 1.503 C worst at 37 C (slow_cold);
1.16 to 1.24 C one sigma untrimmed (the model's error against the nominal curve from the DC
currents); 0.259 C worst from 1.14 to 1.32 V. The table below is of the former core, from the CI
run of 2568963, and the plots are of that core too; they were not drawn again, because
`doc/datasheet_plots.py` needs matplotlib, which is not installed.

Every figure here is from the `signoff run` of CI on a clean clone of commit 2568963; the bench
and corner that made it stand beside it. The corners are tt (1.2 V, 27 C), slow_cold (ss MOS,
worst-case passives and HBT, 1.14 V, 0 C) and fast_hot (ff MOS, best-case passives and HBT,
1.32 V, 70 C); the model's rows sweep temperature and supply themselves with each corner's
models. "Extracted core" marks a whole-circuit run on transistors with the current core drawn and
extracted (C only) and the integrator, comparator and packet switches as schematics; "model"
marks 8192-cycle conversions of the Python model fed by block simulations of the same netlists
at the run's corner and mismatch sample.

| Quantity | Limit | Result | Made by | Bench, corner |
|---|---|---|---|---|
| Supply current while converting, typical | at most 3 uA | 1.249 uA on vdda; vdd not simulated | extracted core | conversion, tt |
| Supply current, 1.14 to 1.32 V | at most 3 uA | 1.903 uA on vdda worst (0.938 uA at slow_cold); vdd not simulated | extracted core | conversion, fast_hot |
| 256-cycle count against 256 mu, typical | within 2 counts | 0.68 count | extracted core | conversion, tt |
| 256-cycle count against 256 mu, corners | within 3 counts | 1.29 counts worst | extracted core | conversion, slow_cold |
| Reading error after trim, 0 to 70 C, 20 seeds a corner | within 2 C | missed: 8.93 C worst, 48 of 60 draws within | model | model, slow_cold sample 4 |
| Reading error after trim without mismatch | | 0.50 C (tt), 0.99 C (slow_cold), 0.85 C (fast_hot) | model | model |
| Untrimmed reading error at 37 C (code 8), 20 seeds a corner, the model's against the nominal curve from the DC currents | | 7.0 to 7.2 C one sigma dividing by the 20 draws (7.21 to 7.41 C dividing by 19, the untrimmed_spread row), -16.6 to +12.2 C | model | model |
| Chosen trim code without mismatch | | 7 (tt), 9 (slow_cold), 8 (fast_hot) | model | model |
| Reading change from 1.14 to 1.32 V at 37 C, trimmed | at most 0.3 C | 0.085 C, one count (0 at slow_cold) | model | model, tt and fast_hot |
| Model against transistors, 256-cycle count | within 2 counts | met: 0 counts at tt and fast_hot, 1 count at slow_cold | model and extracted core | agreement |
| Reading error after trim, 32 to 42 C (stretch) | within 0.5 C | missed: 0.565 C (0.460 tt, 0.550 fast_hot) | model | model, slow_cold |
| Noise per conversion, estimate (stretch) | at most 0.05 C rms | missed: 0.069 C rms (0.060 tt, 0.052 fast_hot); 0.013 C rms white | `.noise` of extracted core and schematic integrator | noise, slow_cold |
| OTA loop phase margin | at least 55 deg | 81.1 deg | schematic | ota_loop, fast_hot |
| Core loop phase margin | at least 55 deg | 63.9 deg | schematic halves with the drawn core's wire loads | core_loop, fast_hot |
| Core start-up, within 1% by 200 us | within 1% | 0.00014 % | extracted core | startup, slow_cold |
| Control testbench, against a reference count and the rotation shares | 0 failures | 0 in 967,000 checks | RTL, Icarus | logic, tree after c6a5dc3 |
| Outputs unknown after reset | 0 | 0 in 169,480 samples | RTL, Icarus | logic, tree after c6a5dc3 |
| Control routed by the stock OpenROAD flow | 0 violations | 0 | flow | flow |
| Setup and hold slack with 5% derate, slow and fast | no negative slack | 0.353 ns (slow), 0.118 ns (fast), both hold | flow | flow, tree after c6a5dc3 |
| Current core area | | 150 x 211 um | layout | `make layout` |

The error rows miss because of the core's mismatch, case F1 of the design review: 14 of the 60
draws end their trim at code 0 or 15, and 10 of the 12 draws beyond 2 C are among them. A part
whose trim ends at code 0 or 15 may lie beyond the reach (10 of the 14 such draws here did), so a
production test would have to screen those parts at a second temperature.
Within reach the worst draw reads 2.14 C (slow_cold), from its slope over 0 to 70 C, which a
one-point trim does not correct.

The plots are drawn by `doc/datasheet_plots.py`. The count against temperature above and the
error after trim below take the model's runs of the CI run of 2568963: the count of the three
corners without mismatch against the nominal curve, and the reading error after trim of every
draw over 0 to 70 C. The supply current takes the vdda current of the whole-circuit conversions
(extracted core) of the same CI run and of two more at tt, at 0 and 70 C (`signoff sim
signoff/zamtherm.toml conversion --corner tt --at temp=0,70` on the tree of 2568963): 1.170 uA at
0 C, 1.249 uA at 27 C and 1.386 uA at 70 C at tt. Those two conversions also read within 0.86 and
0.19 count of 256 mu. The layout is drawn by `doc/layout_plot.py` from the GDS of `make layout`.

![Reading error after trim](trimmed_error.png)

![Supply current against temperature](supply_current.png)

![Current core layout](current_core_layout.png)

## Caveats

- The npn13G2 devices run at 1.6 to 12.5 nA a unit, with VBE between 0.42 and 0.60 V. The kit's
  model card was fitted for VBE from 0.65 to 0.96 V, so every temperature figure here rests on
  the card's extrapolation below that range.
- The noise figure is an estimate from `.noise` at the operating point. ngspice has no periodic
  noise analysis, so the chopping of the sink by the packets, the comparator's decision noise and
  the reset switch's kT/C noise are not in it. It integrates from 1 Hz, and the flicker noise
  below 1 Hz is left out.
- Only the current core is drawn. The integrator, comparator and packet switches are schematics
  with estimated wire loads. The control runs as RTL in the whole-circuit benches; it has been
  through the stock flow, but its routed netlist has not been simulated with the analog blocks.
- The model's noise draws cover the integrator's noise at the decision. The core's current noise
  enters only the noise estimate, not the model's error figures.
- The whole circuit on transistors is simulated for 256 cycles only. The 8192-cycle figures come
  from the model.
