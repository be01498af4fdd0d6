Design review
=============

The plan was reviewed once before design work, by reading and hand calculation from the kit's
model cards, and a second set of cases was raised later against the plan and the specification.
This table keeps every case that held, with what was done about it. Runs are named by bench,
corner and commit; every figure here comes from the schematic.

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
     - Later work: mismatch run of the core over 20 seeds and the ``temperature_error`` row
       (both open).
   * - R2
     - Mismatch between the P copy into the summing node, the P copy summed into the sink, the
       sink and its diode scales mu directly; 1% is 3.5 C at 37 C.
     - serious
     - Each of the four is sized for under 0.3% one sigma from the kit's mismatch parameters:
       0.21% for each P copy (4/10 x 4 stacks, gm/Id 11.4) and 0.21% for the sink and its diode
       (6/10 x 10 stacks, gm/Id 12.6). A 40-seed run of the sink against its diode gave 0.30%
       for the ratio, as expected from two 0.21% devices.
     - Later work: mismatch run of core and switches over 20 seeds (open).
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
     - Make-before-break drivers with a two-inverter feedback delay. Net charge of one pair:
       0.017 fC (tt), -0.003 fC (slow_cold), 0.028 fC (fast_hot); asymmetry under 0.06 ns.
     - ``pair_charge``, all three corners, fa498b3; ``conversion_typical`` row.
   * - R8
     - en falling mid-conversion froze bs while the counter ran, and a frozen high bs summed
       8192, which wraps to 0 in 13 bits.
     - moderate
     - en passes a two-flop synchroniser; the control idles with int_reset high and valid low;
       the counter saturates at 8191.
     - Later work: the self-checking logic testbench and the Icarus reset test (open).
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
     - The model is not built yet. Its block simulations must take the sink current, summing
       node leakage and net switching charge, timing included, at 1.14 and 1.32 V and over 0 to
       70 C with the real integrator connected, and use them in the supply and temperature rows.
       A first look with the summing node held at 0.6 V by a source and bs from two inverters
       (``pair_charge``, tt, 92b98e9, swept over 1.14 and 1.32 V at 0, 37 and 70 C): the pair
       charge is 0.012 fC at 1.14 V and 0.018 fC at 1.32 V at 37 C, so it moves 0.006 fC, about
       0.12 count or 0.01 C over 3,970 pairs. The real integrator and the latch's own timing
       are not in that run.
     - Later work: the ``supply_shift`` and ``temperature_error`` rows (open).

R6 was shown with a copy of the conversion deck from which the reference instance, its sources
and its measures were deleted, run outside signoff at tt on fa498b3 with the step capped at 200 ns; that
copy is not kept in the project.
