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

RESULTS_TABLE

## Operating point

`.op` of the current core with its outputs held at their working voltages (bench `core_op`,
schematic, tt, commit fa498b3). The npn units run between 1.4 and 14 nA, with VBE from 0.42 to
0.62 V, which is below the 0.65 to 0.96 V over which the kit's npn13G2 card was fitted, so every
temperature figure rests on the card's extrapolation there.

| Temperature | P | C | mu | VB | Core and copies from vdda |
|---|---|---|---|---|---|
| 0 C | 73.7 nA | 88.8 nA | 0.453 | 645 mV | 0.71 uA |
| 37 C | 92.5 nA | 88.9 nA | 0.510 | 591 mV | 0.82 uA |
| 70 C | 112.6 nA | 88.6 nA | 0.560 | 544 mV | 0.93 uA |

The sensitivity is 0.0015 of mu per C, about 12.4 counts per C in an 8192-cycle conversion.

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
| `spice/current_core.spice` | PTAT pair with degeneration, PMOS mirror, VB driver with Miller compensation, R2 with the 4-bit trim, replica branch and cascoded P copies, C copies, start-up, power-down |
| `spice/integrator_ota.spice` | two-stage Miller OTA with self-cascode NMOS, 2 pF Cint, CMOS reset switch and its buffer |
| `spice/comparator.spice` | gated clock buffer, StrongARM latch, NOR set-reset latch, 2 pF on vcm |
| `spice/packet_switches.spice` | cascoded long-channel sink mirroring P + C, steering pair, make-before-break drivers |
| `spice/zamtherm.spice` | the macro: the four blocks, the control's clock buffer, and the control, which the testbench runs from compiled RTL through d_cosim |
| `rtl/zamtherm_control.sv` | en synchroniser, sequencer (idle, settle, clear, convert) and saturating packet counter |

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
```

`.ci/run` installs the packages, runs `make test` and then `signoff run` on every configuration
in `signoff/`. A whole run takes about 20 minutes on 8 cores, most of it the three whole-circuit
conversions.

## Open items

Everything not yet met or built stands in `signoff/pending`, with its reason and best figure.
The design review and its runs are in `doc/design_review.rst`, and the failures met on the way
in `doc/failures.md`.
