Design review
=============

The plan was reviewed once before design work, by reading and hand calculation from the kit's
model cards, and a second set of cases was raised later against the plan and the specification.
A third set (F1 to F4) was raised against the first whole circuit, and the mended core was given
with the specification to a fresh reviewer for one more round (V1 to V5) before it was drawn.
This table keeps every case that held, with what was done about it. Runs are named by bench,
corner and commit, and say whether the current core was the schematic or the drawn and
extracted one; R1 to S2 come from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - One npn instance for Q1 and eight for Q2: a 10% IS draw on Q1 moves the reading by
       6.6 C, beyond the trim reach.
     - serious
     - Q1 is 8 unit instances and Q2 is 64, all repeated, never ``m=``. Trim range to be set
       from the 60 model draws with 20% to spare.
     - Rows ``trimmed_error_37`` (``trim_search``) and ``temperature_error`` (``model``), 20
       seeds at every corner: missed, open under F1.
   * - R2
     - Mismatch between the P copy into the summing node, the P copy summed into the sink, the
       sink and its diode scales mu directly; 1% is 3.5 C at 37 C.
     - serious
     - Each of the four is sized for under 0.3% one sigma from the kit's mismatch parameters:
       0.21% for each P copy (4/10 x 4 stacks, gm/Id 11.4) and 0.21% for the sink and its diode
       (6/10 x 10 stacks, gm/Id 12.6). A 40-seed run of the sink against its diode gave 0.30%
       for the ratio, as expected from two 0.21% devices.
     - Row ``temperature_error`` (``model``): its DC deck runs the drawn core and the sink
       with mismatch, 20 seeds at every corner; missed, open under F1.
   * - R3
     - The plan's operating point used VBE = 0.68 V at 100 nA; the card gives 0.60 V, and every
       HBT sits below the card's fitted VBE range.
     - moderate
     - The estimate is replaced by ``.op`` results (README). At tt, 0 / 37 / 70 C: P 74.0 /
       92.9 / 112.9 nA, C 89.0 / 89.0 / 88.8 nA, mu 0.454 / 0.510 / 0.560, VB 645 / 592 /
       544 mV, VBE of Q1 595 / 534 / 480 mV, core current 0.69 / 0.79 / 0.90 uA.
     - ``core_op``, tt, 0, 37 and 70 C, fb01777.
   * - R4
     - MP1's source-drain voltage is fixed while the copies' follows vdda, so the supply row
       needs 100 V of Early voltage on every uncascoded copy.
     - moderate
     - The P copies are cascoded from vcasp, which tracks vdda. See also S1.
     - ``core_supply`` at 37 C (fa498b3): the P path still moves 0.20% (tt), so the
       ``supply_shift`` row is open.
   * - R5
     - A grounded dominant-pole capacitor at the Q2 collector would need about 75 pF; with a
       small one the core loop rings or oscillates.
     - moderate
     - The plan's Miller capacitor alone was not enough (see doc/failures.md): the loop now has
       equal emitter degeneration under Q1 and Q2, small loop mirrors, a replica branch for the
       large copies, a 3.75 pF Miller capacitor and a 1.3 MOhm nulling resistor. Phase margin
       82.6 / 91.1 / 69.3 degrees at tt / slow_cold / fast_hot; 69.2 at fast_hot with 1.14 V and
       91.1 at slow_cold with 1.32 V.
     - ``core_loop`` row at every corner, fa498b3; ``startup`` row.
   * - R6
     - The reference core and switches on the macro's own supply add about 1 uA to the supply
       reading.
     - moderate
     - The reference has its own supply source, and ``supply_ua`` is the macro's vdda source
       alone.
     - ``conversion``, tt, fa498b3: supply_ua 1.2134 uA with the reference instance and
       1.2134 uA without it (see below).
   * - R7
     - With mu near 0.5 nearly every cycle switches, so 0.5 fC per on and off pair and 1 ns of
       asymmetry would take 0.8 count of a 256-cycle conversion.
     - moderate
     - Make-before-break drivers with a two-inverter feedback delay. Net charge of one pair with
       the summing node held by a source: 0.017 fC (tt), -0.003 fC (slow_cold), 0.028 fC
       (fast_hot); asymmetry under 0.06 ns (``pair_charge``, fa498b3). With the real integrator
       it read -0.73 fC at tt, 37 C, 1.2 V: the gate-leak replica's 5 pF held the sink
       cascode's source for about 1 us after each tail step. A 0.47 MOhm rhigh now sits
       between the cascode and the replica, and with the PMOS switches of case S2 the pair
       reads -0.44 to -0.48 fC at 37 C (model without mismatch, CI run of 2568963). The model
       carries the remaining charge, measured with the real integrator and comparator, into
       every conversion.
     - Rows ``conversion_typical``, ``model_agreement`` and ``temperature_error``; the model's
       switching runs (case S2).
   * - R8
     - en falling mid-conversion froze bs while the counter ran, and a frozen high bs summed
       8192, which wraps to 0 in 13 bits.
     - moderate
     - en passes a two-flop synchroniser; the control idles with int_reset high and valid low;
       the counter saturates at 8191.
     - Rows ``logic_bench`` and ``logic_reset`` (``logic``): random bs streams, saturation at
       8191, en falling and rising and rst mid-conversion, with the product's SETTLE and CYCLES
       and short ones; 0 failures in 481,701 checks and 0 outputs unknown in 169,440 samples
       (CI run of 2568963). The planted fault that counts bs on the rising edge is caught by
       ``logic_bench``.
   * - R9
     - At slow_cold an NMOS reset switch with both ends at 0.6 V is near threshold and does not
       clear Cint in one cycle.
     - moderate
     - CMOS transmission gate, 10.3 kOhm at slow_cold. 100 mV across Cint falls to 0.99 mV in
       one 1 us pulse with a packet on (0.23 mV at tt, 0.08 mV at fast_hot).
     - ``reset_clear``, all three corners, fa498b3.
   * - R10
     - With SETTLE = 256 the whole-circuit transient is 513 cycles instead of 256.
     - moderate
     - The conversion testbench builds the RTL with SETTLE = 4 and CYCLES = 256.
     - ``conversion`` run time in the CI log.
   * - S1
     - MP5 drives VB, so its source-drain voltage grows with vdda while cascoded C copies keep
       theirs, and C in the copies falls by 0.18 V over the Early voltage of MP5 (about 1 C).
     - serious
     - MP5 and both C copies are left uncascoded, with their drains at fixed voltages, so a
       supply step moves every one of their source-drain voltages alike. A cascode on MP5 was
       tried first and blocked start-up, because vcasp comes from the running core. The same
       sweep shows the P path moving 0.2%, which is listed under ``supply_shift``.
     - Project row ``ctat_copy_supply`` (``core_supply`` at 37 C, every corner, CI at 0299f5f): a C copy moves
       0.066% (tt), 0.070% (slow_cold) and 0.054% (fast_hot) from 1.14 to 1.32 V, about 0.1 C,
       against the 0.1% the row allows.
   * - S2
     - A model that uses one net switching charge for both supplies cannot see a pair charge
       that changes with supply; 0.2 fC of change is 3.9 packets at 37 C, over the 0.3 C row.
     - moderate
     - The model's block simulations take the sink current and P at each supply step from 1.14
       to 1.32 V, the summing node leakage, and the net charge of one on and off pair with the
       real integrator, comparator and wire loads, at both supply ends and at 0, 37 and 70 C,
       and the supply row reads the trimmed part at 1.14 against 1.32 V with each supply's own
       figures. With NMOS steering switches driven to vdda the pair charge moved 0.16 to 0.33 fC
       from 1.14 to 1.32 V, and the model's supply shift was 0.43 C at tt, 0.77 C once the wire
       loads were in its switching deck; PMOS switches with their
       wells on the tail take a channel charge set by the summing node, and the pair charge now
       moves at most 0.011 fC (CI run of 2568963). A first look with the summing node held at 0.6 V by a source and bs from two inverters
       (``pair_charge``, tt, 92b98e9, swept over 1.14 and 1.32 V at 0, 37 and 70 C): the pair
       charge is 0.012 fC at 1.14 V and 0.018 fC at 1.32 V at 37 C, so it moves 0.006 fC, about
       0.12 count or 0.01 C over 3,970 pairs. The real integrator and the latch's own timing
       are not in that run.
     - Row ``supply_shift`` (``model``, every corner): met, 0.085 C at tt and fast_hot (one
       count) and 0 at slow_cold (CI run of 2568963). The planted fault that ties the
       switches' wells to vdda reads 0.68 C at slow_cold and is caught. Over the 20 seeds at
       each corner of the same run (the model's switching decks, schematic switches, integrator
       and comparator with mismatch) the pair charge at 37 C spreads by 0.16 to 0.21 fC one
       sigma around -0.44 to -0.48 fC, and it moves by at most 0.043 fC from 1.14 to 1.32 V
       (-0.013 to 0.043 fC at tt, -0.009 to 0.022 fC at slow_cold, -0.026 to 0.043 fC at
       fast_hot), against the 0.2 fC that would take 0.3 C; the largest supply shift of a
       draw is 0.17 C (two counts, fast_hot).
   * - F1
     - The untrimmed reading spreads wider than the 4-bit trim reaches: P/C at 37 C followed the
       MOS corner (1.043 tt, 1.057 slow_cold, 0.983 fast_hot, 0.972 ff with wcs passives, 1.069
       ss with bcs passives; fast_hot about 10 C low) and 20 seeds at tt spread mu by 0.0082
       one sigma (about 5.5 C), against a reach of +5.3 / -6.5 C in 0.8 C steps.
     - serious
     - Corners mended at their causes (doc/failures.md, current core): the P copies' stacks
       sat at the edge of saturation while their diode did not, the start-up switch leaked
       2.8 nA into n2 at ff and 70 C, the power-down switch 1.4 nA from VB and an open trim
       switch 4 nA around its segments. P/C at 37 C is now 1.116 (tt), 1.105 (slow_cold) and
       1.114 (fast_hot), within -1.0% to 0%. The trim LSB is three eighths of a unit (about
       1.2 C a step, about 9 C either way). Mismatch is not mended: the split runs put Q1 (3.9 C,
       counted twice through the Q4 replica), Q4 (2.1 C), Ra (1.9 C) and MP1/MP2 (1.5 C) first;
       three attempts are recorded in doc/failures.md. The third fed the P copies' diode from
       MP1 through a copy and an NMOS turnaround, so that Q1 counts once: 4.8 C one sigma over the
       16 of 20 draws that ran at tt (5.7 C before), draws still out of reach, four draws without
       an operating point and less loop margin, so it was not kept. With four trim bits on R2,
       1.5 C after trim allows a step of about 1.2 C and a spread of about 2.9 C one sigma; the
       pair alone gives about 2.8 C, so the rows stay open with that analysis.
     - ``core_op`` at 37 C, drawn core, 403a51a (corners). Open: rows ``trimmed_error_37`` and
       ``trim_reach_used`` (``trim_search``, 20 seeds at every corner) and ``temperature_error``
       (``model``, 20 seeds at every corner: 8.93 C worst, 12 of 60 draws beyond 2 C, 10 of
       them at code 0 or 15; CI run of 2568963) in ``signoff/pending``.
   * - F2
     - mu moved 626 ppm (tt), 610 ppm (slow_cold), 833 ppm (fast_hot) and 1155 ppm (ff with
       wcs passives) from 1.14 to 1.32 V at 37 C, over the 0.3 C of the specification.
     - serious
     - The 64 collectors of Q2 leaked more with the rising collector-base voltage than the
       eight of Q1. NMOS cascodes on vcasn now hold the collectors of Q1, Q2 and the Q4 replica
       about 0.15 V under VB at every supply; the start-up and power-down switches no longer
       leak into n2 and VB.
     - Project row ``core_supply_shift`` (absolute, every corner): 87 ppm (tt), 74 ppm
       (slow_cold), 104 ppm (fast_hot), ``core_supply`` at 37 C, drawn core, 403a51a; the
       crossings below.
   * - F3
     - The whole-circuit transient stopped with "Timestep too small" at single timepoints: at
       ss, 1.32 V, 0 C at the first clock edge, and part-way at tt with other source impedances.
     - serious
     - ngspice stepped from the corner of a clock edge 1.5 to 5 ns at once, so the clock
       buffer, the comparator and its latch switched inside one step, and Newton could run
       away to NaN, from which no shorter retry recovers. Zero-volt pulse sources, tied to
       nothing, now put a breakpoint every 0.25 ns through both edges of every clock period.
       The failure count over twelve clock phases is in the table below (3 of 48 before,
       0 of 48 after).
     - ``conversion`` rows at every corner; ``benches/clock_phases.sh`` (table below);
       crossing table.
   * - F4
     - CI took 24 minutes on 8 cores, 21 of them in the three conversions side by side.
     - moderate
     - The reference core and sink, from which mu is taken, left the transient: the deck is
       read twice, and the reference's currents come from an operating point of its own in
       the first reading.
     - ``conversion``, drawn core, 403a51a, three corners side by side with other runs on the
       same 8 cores: 891 s (tt), 634 s (slow_cold), 663 s (fast_hot); CI times in the README.
   * - V1
     - The mended core still spreads by about 5.7 C one sigma under mismatch on the drawn core,
       beyond the trim.
     - serious
     - The same case as F1; open.
     - Rows ``trimmed_error_37`` and ``trim_reach_used`` (open).
   * - V2
     - With the supply held and en rising, the core took 2 to 9 ms to start: the kick is
       released by VB at about 0.1 V, before Q1 conducts. The control waits only 256 us.
     - serious
     - The kick is released by a P/7 copy of MP1 into an NMOS mirror, so it holds until the
       pair conducts. It first left ``ota_loop`` and ``conversion`` without an operating point
       at slow_cold; the OTA-loop bench now biases the OTA through a bounded copy of the C copy,
       and the conversion powers up from zero supply with rst held to 100 us (doc/failures.md).
     - Project row ``core_enable`` (``enable``, every corner): within 1% of final 23, 55 and
       99 us after en at fast_hot, tt and slow_cold, and met at the four crossings, drawn core,
       tree of 5636ee2.
       While the kick is on, the C copies carry up to about 1 uA for a few us (fast_hot); the
       control holds the integrator in reset until SETTLE has passed (waveform of ``enable``).
   * - V3
     - After the one-point trim the slope is wrong at the wcs HBT corner: its lower IS raises
       VBE by about 12 mV, a PTAT shift of C that a trim of R2 removes only at 37 C, and its
       lower beta adds base current to the C copies.
     - serious
     - Open. With no mismatch the slow_cold corner reads -1.4 C at 70 C after trim; the wcs
       HBT corner alone leaves +0.8 / -0.9 C at 0 / 70 C after a continuous trim.
     - Row ``trimmed_error_37`` (open).
   * - V4
     - The schematic's HBTs have self-heating off (selft=0) and the extracted netlist has the
       kit's default (on), so the two are not the same circuit; with selft=0 the schematic's
       ``.op`` failed at ss, 0 C, naming Q1.
     - moderate
     - No change to the rows: every whole-circuit row and the trim search run the drawn core,
       with self-heating on. At 12.5 nA a unit the heating is far below a millikelvin. The
       schematic is used for LVS only.
     - ``lvs`` of ``signoff/current_core.toml``.
   * - V5
     - Gate current of the three P copy stacks is drawn from n1b, so the P diode carries 0.2
       to 1% more than the copies.
     - minor
     - No change: a common scale error of every P copy, taken out by the trim at 37 C; its
       change over temperature is part of the trimmed error.
     - Row ``trimmed_error_37``.
   * - M1
     - The analysis of F1 holds for this architecture: the untrimmed spread (6.5 C one sigma on
       the schematic, 7.0 to 7.2 C on the drawn core) must come down to 2.0 C by a change of
       architecture. The npn pair and its replica are 4.5 C of it, MOS 3.1 C and rhigh 2.4 C
       (split below), and no single class is inside what the trim allows.
     - serious
     - Open. The control steps a ten-state rotation pointer (one-hot sel, chop) through every
       conversion, each state within one cycle of a tenth, and releases rst through a two-flop
       synchroniser. The rotating core (``spice/current_core_rotating.spice``: ten groups of
       eight units changing roles, chopped loop mirror, MP5 against the C copy and P copies, R1
       and Ra of four-unit blocks) is drawn (DRC and LVS clean) but not yet in the macro. Its
       DC decks now hold on the schematic, each state started from state 0's solution with the
       groups moved on (doc/failures.md, attempt 3), so its trim search runs (``make
       rotation``): untrimmed 1.63, 1.66 and 1.58 C one sigma at tt, slow_cold and fast_hot,
       within 1.5 C after trim at every sample run, codes 5 to 12, and its model within 2.0 C
       at tt and slow_cold (tables below). Open: the same decks on the extracted core, the
       model's CPU time, the agreement bench on the rotation, the macro with the rotating core,
       and the gmin check (0.22 to 0.35 C against 0.1 C).
     - ``logic`` (0 failures in 967,000 checks, shares checked at CYCLES 10, 17, 256 and 8192)
       and ``flow`` (0.353 / 0.118 ns), tree after c6a5dc3. Rows ``untrimmed_spread``,
       ``trimmed_error_37``, ``trim_reach_used`` and ``temperature_error`` open.

   * - H1
     - Every operating point of the extracted rotating core fell to gmin stepping: its 46 dummy
       npn13G2 units sat at zero bias, where the kit's npn13G2 returns NaN.
     - serious
     - Two causes, both mended in the netlist that the macro simulates. Magic writes every
       npn13G2 without the schematic's selft=0, so each extracted unit had self-heating on; the
       project's extraction (``make extracted``, ``layout/extracted.py``) adds selft=0 to
       Magic's netlist. The dummies, once biased as diodes on kd, still stalled the solver
       (ngspice named a dummy unit at slow_cold and in the tt draw that ran into CI's time-out),
       so they are tied to vssa again and the extraction drops every device whose terminals all
       share one net (46 npn13G2, 8 rhigh), as LVS does. Still open: the OTA loop at slow_cold
       (below, ``ota_phase_margin``).
     - CI run of b107a62: ``core_supply`` finds its operating point at the three corners, where
       it had none; 59 of the 60 model draws ran with no gmin stepping in any DC deck, and one
       (tt sample 16) found no point at one step of a state's sweep; ``current_core`` SIGNOFF
       PASS with the dummies tied. Still open: the OTA loop, no working point at tt and
       slow_cold.
   * - H2
     - Supply term of the emitter switches: R1 sees 7/8 P Ron more than its share, and Ron
       follows vdda.
     - serious
     - To the next round, with H5 and H9.
     - Row ``supply_shift``: not measured on the drawn core, because the model draws did not
       finish in the CI run of e0bffaa.
   * - H3
     - Select lines not one-hot: with every line low no group was Q1, and the pointer kept any
       bad pattern until the next clear.
     - serious
     - The control reloads state 0 at the next edge whenever sel is not one-hot, and a
       conversion that met such a pattern ends without valid. The core decodes "no line high" as
       state 0's roles. rst holds the macro until 150 us, past the 136 us at which the drawn
       core's currents settle to 0.1% at slow_cold.
     - ``logic``: 0 failures in 1,376,138 checks with seven forced upsets a case, 0 unknown
       outputs in 169,480 samples; the planted fault that keeps an upset pattern is caught.
       ``core_select_low`` (``make review`` on 1a04661, drawn core, tt and slow_cold): with every
       line low P, C and the supply current lie within 0.001% of state 0's. ``startup`` at slow_cold: 0.1% at 136 us.
   * - H4
     - Charge at each state step: vcasn dipped 156 mV at slow_cold.
     - moderate
     - A 30 by 30 um cap_cmim on vcasn holds the dip to 5.4 mV (slow_cold) and 4.9 mV
       (fast_hot); VB still dips 20 to 24 mV and recovers within 1 mV in 3.7 to 7.5 us
       (schematic, steps every 150 us). The model carries the step's charge. Still open: in the
       256-cycle conversion, which steps 32 times as often as the product, P stays high for tens
       of microseconds after each step, so the count reads about 3 counts high.
     - ``rotation_states`` (``make review`` on 1a04661, drawn core): about 38 fC a step,
       up to 88 fC, and the mean over the states 1.4% (slow_cold) and 0.87% (fast_hot) above
       the DC mu. ``conversion`` in the CI run of b107a62 (project's extraction): tt 142 against 140.0,
       1.995 counts, within ``conversion_typical`` at its edge; slow_cold 133 against 129.4,
       3.594 counts, ``conversion_corners`` open.
   * - H5
     - No margin on another draw: the held-out draw missed ``untrimmed_spread`` and
       ``trimmed_error_37`` at slow_cold.
     - serious
     - To the next round.
     - The model bench's trim rows at the three corners, 20 samples: not measured on the drawn
       core (CI run of e0bffaa).
   * - H6
     - The gmin check compared readings at one code, so it read an offset that the trim takes
       out.
     - minor
     - The model bench takes ``--gmin`` and ``--trim-only``, so ``make review`` compares the
       nominal draw's error after each gmin's own trim at tt and fast_hot.
     - ``make review`` on 1a04661, nominal draw, drawn core: the residual after each gmin's own
       trim moves by 0.034 C (0 C) and 0.021 C (70 C) at tt, and by 0.021 C and 0.013 C at
       fast_hot, from 1e-12 to 1e-15 S; within 0.1 C.
   * - H7
     - CI cost: the rotating trim search and model would add 500 to 600 CPU minutes.
     - serious
     - One set of DC runs a draw for the trim and the model, temperature in coarser steps with
       interpolation, each state started once; the conversion with a late clock, a step limit
       through the edges in place of breakpoints, and trtol back at 7 (53 to 28 CPU minutes at
       tt, count unchanged). Still open: the draws and conversions together still take 566 CPU
       minutes, more than twice the budget.
     - CI run of b107a62 (README, CI time): 7,302 s on 8 cores and 566 CPU minutes against
       35 minutes and 240; 59 of the 60 model draws finish without gmin stepping, and one draw,
       the OTA loop at slow_cold and that loop under its planted fault each spend a 30-minute
       time-out. Open.
   * - H8
     - The noise deck took the trim search's circuit template unfilled.
     - moderate
     - The template is filled, and a test renders every deck that the benches write and finds
       no unfilled field.
     - ``tests/test_noise.py``; ``noise`` in the CI run of b107a62: 0.0605 C rms at tt and
       0.0518 C rms at fast_hot; no value at slow_cold, where the deck's closing temperature
       sweep finds no operating point, so ``thermal_noise`` still lacks that corner.
   * - H9
     - A slope after trim at slow_cold that the R2 trim does not take out.
     - serious
     - To the next round.
     - Rows ``trimmed_error_37`` and ``temperature_error`` at slow_cold.

Mismatch budget
---------------

The trim search's untrimmed error at 37 C with mismatch left on in one class of devices and off
(``mm_ok=0``) in every other, one sigma over 20 seeds at tt, schematic (``make budget``, tree after
c6a5dc3, whose circuit is that of c6a5dc3). Switching devices off moves ngspice's draws, so a
seed does not give a class the same draw as in the run with every device, and only the sigmas
compare. The goals of case M1 are in the last column.

.. list-table::
   :header-rows: 1

   * - Mismatch in
     - Before
     - Goal
   * - every device
     - 6.50 C
     - 2.0 C
   * - npn13G2
     - 5.14 C
     - 0.8 C
   * - MOS
     - 2.71 C
     - 1.2 C
   * - MOS of the current core
     - 2.53 C
     -
   * - MOS of the packet switches
     - 0.73 C
     -
   * - rhigh
     - 2.49 C
     - 1.0 C

The rotating core of ``spice/current_core_rotating.spice`` (attempt 3) runs its own trim search:
one operating point of state 0 at code 8 and 37 C, then for each of the ten states the code
sweep at 37 C and the chosen code at 0 and 70 C, each state started from state 0's solution with
the groups moved on (``model/rotation.py``). Its mu at each point is the mean of the ten states'
mu, because each state holds for a tenth of the conversion and the loop balances within it. The
same deck classes as above, with the trim search of the rotating core (``budget_rotating_*`` in
``build/rotation.toml``, written by the rules of ``make rotation``), schematic, tt, 20 seeds, on
the tree after 0651a7a:

.. list-table::
   :header-rows: 1

   * - Mismatch in
     - Rotating core
     - Goal
   * - every device
     - 1.63 C
     - 2.0 C
   * - npn13G2
     - 0.09 C
     - 0.8 C
   * - MOS
     - 0.81 C
     - 1.2 C
   * - rhigh
     - 1.21 C
     - 1.0 C

The rotation takes out the npn groups almost completely. MOS is within its goal although the
sink's stacks and the P diode against its copies are not chopped. rhigh stays above its goal,
0.2 C over it: R1 and Ra are four-unit blocks, which nothing rotates, and the next step is more
area in them (wider units), which the drawn core has room for only with a longer resistor array.
The class runs read the curve of the netlist before the chop switches were widened (up to
0.03 C off), which moves every sample alike and leaves these spreads as they are.

The trim search of the rotating core at the three corners, 20 samples each (``make rotation``,
schematic, tree after 0651a7a):

.. list-table::
   :header-rows: 1

   * - Corner
     - Untrimmed, one sigma (mean)
     - Worst after trim
     - Codes (reach used)
   * - tt
     - 1.63 C (+0.43 C)
     - 0.69 C
     - 5 to 10 (37.5%)
   * - slow_cold
     - 1.66 C (-1.41 C)
     - 1.46 C
     - 6 to 12 (57%)
   * - fast_hot
     - 1.58 C (+0.28 C)
     - 1.03 C
     - 5 to 10 (37.5%)

Each row is within ``untrimmed_spread`` (2.0 C), ``trimmed_error_37`` (1.5 C) and
``trim_reach_used`` (80%). These are not the rows' figures, which CI takes from the macro's own
core on its drawn layout. The slow_cold corner reads about 1.4 C low before trim, as the core
before the rotation did (doc/failures.md, nominal slow_cold corner), and uses the most reach.

The model of the rotating core (``model_rotating`` in ``build/rotation.toml``, schematic, 20
samples, working tree after 0651a7a) runs each state's block simulations and steps the conversion
through the states as the control does. At tt the worst error after trim from 0 to 70 C is 0.73 C
and the supply shift at most 0.26 C; at slow_cold 1.48 C and 0.17 C; every sample within
``temperature_error`` (2.0 C) and the supply row (0.3 C). The body-range error reaches 0.66 and
0.72 C against the stretch row's 0.5 C. fast_hot was not run. Each sample takes about 6 CPU
minutes, 75 to 80% of it in the ten states' sweeps, so the model does not yet fit CI.

Without mismatch the reading moves with ngspice's gmin, the conductance it puts across every
junction: from 1e-12 S (the default, which every deck keeps) to 1e-15 S the trimmed reading at 0,
37 and 70 C rises by 0.35, 0.32 and 0.29 C at tt and by 0.25, 0.23 and 0.22 C at fast_hot
(``trim_search_rotating_gmin``, same tree), against 0.1 C asked. P moves by 0.07% and the sink
by 0.008%. This stays open.

Attempt 2 of the rotating core (branch rotation, whose netlist did not land) was split the same way, but not by ``make budget``: its trim
search does not run (its DC decks lose states, doc/failures.md, attempt 2). A scratch transient
deck outside signoff held code 8 at 37 C, started in state 0, stepped the state every 200 us as
the control does and read each state's P and sink over the last 20 us; mu is P summed over the
ten states over the sink summed alike, turned into degrees with the slope of the nominal run
(0.00144 a degree). Schematic, tt, the seeds of the 20 samples, ``mm_ok=0`` outside the class as
above. Runs that stopped at a state edge (doc/failures.md) are left out, so the seeds counted are
given.

.. list-table::
   :header-rows: 1

   * - Mismatch in
     - Rotating core, R1 and Ra of single units (fa9d715)
     - Its state 0 alone, same runs
     - R1 and Ra of four-unit blocks (f5aae93)
     - Goal
   * - every device
     - 2.34 C (20 seeds)
     - 5.24 C
     - 0.95 C (18 seeds)
     - 2.0 C
   * - npn13G2
     - 0.13 C (17 seeds)
     - 4.98 C
     - not run
     - 0.8 C
   * - MOS
     - 0.24 C (14 seeds)
     - 2.31 C
     - not run
     - 1.2 C
   * - rhigh
     - 2.07 C (19 seeds)
     - 2.07 C
     - 1.13 C (19 seeds)
     - 1.0 C

Each state alone spreads 4.1 to 7.7 C; their average spreads 2.34 C, and with npn or MOS alone
the average is within a quarter of a degree, so the rotation and chop take out the groups, the
mirrors, the copies and the sink as planned. What stayed was rhigh, which nothing rotates: R1,
Ra1, Ra2 and Ra4 of four 0.5/40 units each. Each is now four blocks of four units (two in series,
twice in parallel), one unit's resistance at four times the area, which halves their spread.
The rhigh figure of 1.13 C over 19 seeds is above its goal of 1.0 C, so rhigh is not yet inside its share and the total of 0.95 C is within
its own; the two come from different draws, because switching devices off moves ngspice's draws.
These figures are not the row ``untrimmed_spread``, which the trim search gives on the drawn core.

The same transient deck also stood in for the trim search on the core of f5aae93 (schematic, tt, the
20 seeds, every device mismatched): all 16 codes at 37 C, the code nearest to a nominal curve taken
from the same deck without mismatch (code 8, -10 to 80 C in 5 C steps), and that code at 0 and 70 C,
each point one transient through the ten states, mu read with the functions of ``model/trim.py``. Of
the 379 transients 337 ran at once; ngspice's stop at a state edge was passed by running again with
``method=trap`` (28), ``itl4=100`` (3), both (1), ``vntol=2e-6`` (9) or ``vntol=5e-6`` (1). Where
``abstol=1e-14`` and ``method=trap`` ran the same deck their P agreed to 3e-6; a run with
``vntol=1e-7``, an option not used here, read P 0.33% lower in every state, unexplained
(doc/failures.md). The nominal curve from this deck scatters by up to 0.15 C about a cubic, so the
read-out is good to about 0.15 C, and the figures that follow carry that. Untrimmed: 0.93 C one
sigma, -1.53 to +2.15 C. After trim: worst 0.57 C over 0, 37 and 70 C (seed 16). Codes 6 to 9, so at
most 25% of the reach. Within ``untrimmed_spread``, ``trimmed_error_37`` and ``trim_reach_used`` at
tt on the schematic. At the other two corners only code 8 at 37 C ran (same deck, ``vntol=2e-6``
from the start, the corner's models and supply): 0.96 C one sigma at slow_cold (18 of the 20 seeds;
two stopped at a state edge and were not run again) and 0.84 C at fast_hot (20 seeds), against 4.6
and 4.7 C for state 0 alone. The code search and trimmed error at those corners, the drawn core and
the model's ``temperature_error`` were not run. Against its own nominal curve the draw without
mismatch reads no error by construction, so the curve's own error at the corners is not in these
figures either.

Crossings
---------

Each bench of the blocks ran once at the crossings of the specification's ranges, outside CI,
on the drawn and extracted core (``make crossings``, which writes one configuration a crossing
under build/; first on the tree of 403a51a, and again as each row says): ss at 1.32 V and 0 C; ff at 1.14 V and 70 C; ff MOS with wcs
resistors, capacitors and HBTs at 1.14 V and 0 C; ss MOS with bcs at 1.32 V and 70 C. The trim
search ran its 20 seeds at each. ``core_supply`` sweeps 1.14 to 1.32 V at 37 C at every
crossing, so there only the process and passive corners differ.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 16 14

   * - Bench (figure, limit)
     - ss, 1.32 V, 0 C
     - ff, 1.14 V, 70 C
     - ff, wcs, 1.14 V, 0 C
     - ss, bcs, 1.32 V, 70 C
     - Result
   * - ``conversion`` (count error, 3 counts; tree of ff3d48a)
     - 0.26
     - 0.16
     - 0.74
     - 0.71
     - met
   * - ``conversion`` (supply current, 3 uA; tree of ff3d48a)
     - 0.95 uA
     - 1.86 uA
     - 0.98 uA
     - 1.80 uA
     - met
   * - ``model`` without mismatch (error after trim over 0 to 70 C; tree of ff3d48a)
     - 1.02 C
     - 0.74 C
     - 0.69 C
     - 0.72 C
     - (the 2 C row is judged with mismatch)
   * - ``model`` (supply_shift, 0.3 C; tree of ff3d48a)
     - 0
     - 0.085 C
     - 0.17 C
     - 0
     - met
   * - ``model`` (body_range_error, stretch, 0.5 C; tree of ff3d48a)
     - 0.63 C
     - 0.49 C
     - 0.29 C
     - 0.54 C
     - missed at two
   * - ``enable`` (settle error 200 us after en, 1%; tree of 5636ee2)
     - 0.00043%
     - 9e-7%
     - 0.00026%
     - 4e-6%
     - met
   * - ``core_op`` (mu at the crossing's temperature; tree of 45147ca)
     - 0.4716
     - 0.5737
     - 0.4699
     - 0.5753
     - (no limit)
   * - ``startup`` (settle error at 200 us, 1%; tree of 5636ee2)
     - 0.000016%
     - 5e-7%
     - 0.0000037%
     - 7e-7%
     - met
   * - ``core_loop`` (phase margin, 55 deg; tree of 5636ee2)
     - 86.7
     - 63.8
     - 86.6
     - 63.6
     - met
   * - ``ota_loop`` (phase margin, 55 deg; tree of f973567)
     - 89.6
     - 81.0
     - 90.4
     - 81.2
     - met
   * - ``reset_clear`` (residue of 100 mV after one pulse; tree of 45147ca)
     - 0.23 mV
     - 0.14 mV
     - 0.18 mV
     - 0.18 mV
     - (no limit)
   * - ``pair_charge`` (net charge of one on and off pair, sum held by a source; tree of ff3d48a)
     - -0.006 fC
     - 0.024 fC
     - 0.021 fC
     - 0.007 fC
     - (no limit)
   * - ``core_supply`` (mu shift, 300 ppm; C copy, 0.1%; tree of 5636ee2)
     - 72 ppm; 0.055%
     - 104 ppm; 0.055%
     - 151 ppm; 0.053%
     - 12 ppm; 0.056%
     - met
   * - ``trim_search`` (worst trimmed error of 20 seeds, 1.5 C; draws outside; tree of 45147ca)
     - 9.76 C; 8 of 20
     - 7.84 C; 3 of 20
     - 11.32 C; 9 of 20
     - 6.61 C; 3 of 20
     - missed (F1)
   * - ``trim_search`` (untrimmed error, range and sigma; tree of 45147ca)
     - -17.4 to +10.2 C, 7.4
     - -15.6 to +11.2 C, 7.2
     - -18.8 to +9.0 C, 7.4
     - -14.3 to +12.4 C, 7.2
     - 
   * - ``trim_search`` (reach used, 80%; draws outside; tree of 45147ca)
     - 5 of 20
     - 7 of 20
     - 5 of 20
     - 8 of 20
     - missed (F1)

After the steering pair became PMOS with its wells on the tail and the replica gained its
resistor (case S2), the benches that hold the packet switches ran again at the four crossings on
the tree of ff3d48a: the conversion, pair_charge and the model without mismatch (``signoff sim``
with the configurations of ``make crossings``, ``--samples 0`` for the model). The trim search,
whose deck holds the sink, was not run again at the crossings; at the three corners it ran in CI.
Before the switch change the conversion read 1.26, 1.17, 0.74 and 0.71 counts and 0.95, 1.86,
0.98 and 1.81 uA, and pair_charge 0.014, 0.022, 0.020 and 0.016 fC (trees of 5636ee2 and
45147ca).

The rows marked with a commit ran again after the change that commit brings: the conversion
(which now powers the macro up from zero supply), the enable, start-up, core loop and core supply
benches on the tree of 5636ee2, with the start-up released by the pair current; the trim search,
core_op, reset_clear and pair_charge on the tree of 45147ca (the same circuit, with every draw of the
trim search finding its operating point). Every row of the table is from the current core. Before
the start-up change the trim search read 9.18, 6.85, 10.75 and 5.50 C worst (3, 1, 6 and 2 draws
outside) with 5.6 to 5.9 C one sigma; the draws differ between the two netlists (README). Before it, the conversion read 1.27, 0.20, 0.81
and 0.71 counts and 0.94, 1.83, 0.96 and 1.77 uA at the four crossings (tree of 403a51a).
The ``ota_loop`` row of this table ran again on the tree of f973567, after the bench took the
OTA's bias from the core's C copy through a bounded current-controlled source (doc/failures.md,
"No operating point for the OTA loop with the drawn core"). Before that, 3 of its 12 operating
points were not found at ss, 1.32 V, 0 C and 8 of 12 at ss with bcs, 1.32 V, 70 C; every
point now converges without ngspice's transient fallback.

Clock phases
------------

The whole-circuit deck before and after the edge breakpoints of F3, over twelve clock phases
(the clock delayed by 0 to 77 ns in steps of 7 ns) of the first 30 us, on the drawn core
(``benches/clock_phases.sh``, conversion runs assembled by ``signoff sim`` on the tree of
403a51a; the deck before is the one of 7396880).

.. list-table::
   :header-rows: 1

   * - Corner
     - Failed before
     - Failed after
   * - tt
     - 1 of 12 (phase 6, at 23.04 us)
     - 0 of 12
   * - slow_cold
     - 1 of 12 (phase 3, at 2.02 us)
     - 0 of 12
   * - fast_hot
     - 0 of 12
     - 0 of 12
   * - ss, 1.32 V, 0 C
     - 1 of 12 (phase 1, at 2.01 us)
     - 0 of 12

Three failures in 48 short runs before, none in 48 after; over the 512 edges of a whole
conversion that rate is about 0.55 failures a run before the fix (3 in 1440 us against 266 us a run). The full 266 us conversions after the fix
also ran at the three corners and the four crossings (table above).

R6 was shown with a copy of the conversion deck from which the reference instance, its sources
and its measures were deleted, run outside signoff at tt on fa498b3 with the step capped at 200 ns; that
copy is not kept in the project.
