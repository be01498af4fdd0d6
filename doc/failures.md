# Design failures

Each entry is a failure met while designing, with its cause and the fix.

## Current core

- **Core held at zero current.** The first `.op` at tt settled with VB at 4 mV. MP5 was cascoded from vcasp, and vcasp was made by the running core, so with the core off the cascode was off too and the start-up branch could not raise VB. MP5 and the C copies are now uncascoded (their drains sit at fixed voltages, so supply moves every source-drain voltage alike), and the start-up kick pulls n2 low.
- **Core stuck at an intermediate point.** With the cascode bias still in the loop, the kick released at VB = 0.16 V, before Q1 conducted, and the core rested there at tt. Removing the cascode from the loop removed the state.
- **Loop broken in the wrong place.** With the Miller capacitor on the driver side of the n2 break, the loop gain showed a right-half-plane pole (phase rising to +110 degrees). The capacitor closes a local positive loop through Q1 and the mirror. The capacitor now sits in the half that the break feeds, so every path of the loop crosses the break once.
- **Core loop unstable (phase margin -107 degrees at tt).** Three causes: MP5's gm (1.1 uS) was below the pair's net transconductance (gm1 - gm2 = 2.6 uS), so the Miller zero lay in the right half plane below crossover; MP5's stage gain of about 6 gave little pole splitting; and the five large mirror stacks on n1 put the mirror pole at 35 kHz. The fix: equal emitter degeneration Ra under Q1 and Q2 (gm1 - gm2 falls to about 0.5 uS), small loop mirrors, the large P copies moved to a replica branch (Q4) of their own, and a 1.3 MOhm nulling resistor with a 3.75 pF Miller capacitor. The margin is now 82 to 93 degrees over the three corners.
- **Bias copy four times too large.** A single 1/10 device was meant to give P/4 but carried P, because a 4/40 stack has the same W/L. The copy became a narrow stack, and was later removed with the pin it fed.

- **P copies 5 to 11% under their diode at fast corners.** The copies' stacks had 0.12 to 0.14 V across them, at the edge of saturation, while the diode stack had its full 0.48 V, so P/C followed the MOS corner (0.97 to 1.07 at 37 C). The diode branch now has a cascode of its own on vcasp, so every stack of the P path sees the same source-drain voltage, and MPb is 0.15/60, which gives the stacks 0.25 to 0.37 V.
- **Start-up switch leaking into n2.** The 0.3/1 switch leaked 0.8 nA at ff, 37 C and 2.8 nA at ff, 70 C into n2, which moved the pair's current ratio by up to 3% and made P/C follow the MOS corner. Long lv NMOS have the lowest threshold (0.07 V at ff, 70 C for 0.15/4, 0.34 V for 0.15/0.13), so a stack of two 0.15/4 devices still leaked 0.9 nA. The switch is now one 0.15/0.13 device with its source on e2, which the running core holds 0.11 V above its gate: 5 pA at ff, 70 C.
- **Power-down switch and open trim switches leaking at 70 C.** The 0.3/0.3 switch on VB took 1.4 nA from VB (2% of C) and an open 4/0.3 trim switch passed 4 nA around its segments at ff, 70 C, which left 1.3 to 3 C after trim at the fast corners. The VB switch is a minimum-length device with its source on e1, and the trim switches are 4/0.13.
- **Reading shift over supply from the pair's collectors.** With n1 and n2 following vdda, the 64 collectors of Q2 leaked more with the rising collector-base voltage than the eight of Q1 (substrate and collector-base parasitics), so the pair's ratio and P rose 0.2% from 1.14 to 1.32 V. A trial with 56 dummy collectors on n1 balanced it (R1 current 29 ppm instead of 827 ppm) but added 56 HBTs and about 1.2 pF on n1. NMOS cascodes on vcasn now hold the collectors of Q1, Q2 and the Q4 replica about 0.15 V under VB at every supply; vcasn is one HBT diode and one NMOS diode fed by a C copy, so it comes up with MP5 during start-up. mu now moves 12 to 156 ppm from 1.14 to 1.32 V at 37 C (was 390 to 863 ppm).
- **Untrimmed spread still wider than the trim reach (open).** After the fixes above the corners without mismatch sit within -1.0% to 0% in P/C at 37 C (`core_op`, drawn core), but the 20 fixed seeds spread the untrimmed reading by 7.5 C one sigma on the schematic (one seed at -25 C) and 5.7 C on the drawn core. Split runs at 37 C, tt, schematic, with one group of devices drawn at a time: Q1 3.9 C (through dVBE and again through the Q4 replica, because the replica copies Q1's VBE under only 52 mV of degeneration), Q4 and its vcasp unit 2.1 C, Ra 1.9 C, MP1 and MP2 1.5 C, the C copies 1.0 C, the P copies 1.0 C, R1 0.9 C, Q2 0.8 C. Attempt 1 was the corner fixes above with the trim LSB cut to three eighths of a unit (about 1.2 C a step): the corners came within reach, the mismatch spread did not shrink. Attempt 2 took the P copies off the replica and hung them on n1, so that Q1 counts once: the loop's phase margin fell to 30 degrees at fast_hot with the 3.75 pF Miller capacitor (71 degrees needed a 90 by 90 um one), and some mismatch draws found no operating point or a wrong state, so it was not kept. Attempt 3 kept the P copies on a diode of their own but fed it from MP1 instead of a replica: a copy of MP1 on n1 (2/10 x 2, as MP1), cascoded at vcasp, into an NMOS turnaround of two 4/10 x 4 stacks, with one HBT unit under four resistor units making vcasp. On the drawn core (`trim_search` at tt, 20 seeds, a working tree after 502e65a with the nominal curve made again for it) the spread fell from 5.7 C to 4.8 C one sigma over the 16 draws that ran, with draws still at +11.8 C and -8.6 C (codes 0 and 15, out of reach); P rose 14%, because the replica's diode had carried seven of its eight units' current. Four of the 20 draws found no operating point in the trim search's DC sweeps, which the replica design never did, and the core loop's margin at fast_hot fell from 64 to 59 degrees with the copy's gate on n1 (to 46 degrees when MP5 and the C copies were also made 4/10 x 4 stacks for their matching, because of the 1.4 pF more on n2). It was not kept. What the three attempts show: after a one-point trim of R2 with four bits, the trimmed error is about half a step plus the curvature and the PTAT residue of the wcs HBT corner (0.3 C and up to 0.9 C), so a step of at most about 1.2 C, a reach of about 9 C either way, and with 20% to spare over 60 draws (about 2.5 sigma) a spread of at most about 2.9 C one sigma. Estimated from the split runs, the pair alone (Q1 counted once, Q2, Ra, R1) gives about 2.8 C, and the mirrors add 1.5 to 2 C, so that spread needs roughly four times the area of every matched device (a 32 to 256 unit pair and mirror stacks four times larger, with their capacitance on the loop's nodes) or a trim of another kind than the four pins give; see the design review, case F1.
- **Rotating npn groups without operating points under mismatch (open, case M1, attempt 1).** The pair and its replica became ten groups of eight units, each with a cascode and an emitter switch to each role's nodes (Q1 into n1 and e1, Q2 into n2 and e2, the replica into n1b and e4), whose roles move with the control's ten-state pointer; the loop mirror, MP5 against the packet's C copy, the two P copies and the sink's two stacks trade places with chop; the P copies hang on eight and seven stacks; R1, Ra and the trim return through one unit (ecom), so an open emitter switch sits 80 mV above its gate. Without mismatch it runs on the schematic (working tree after c6a5dc3, `signoff sim --schematic`, state 0): P copy 92.4 nA, C 87.5 nA, mu 0.514 at tt; core loop 81.7, 88.0 and 70.9 deg at tt, slow_cold and fast_hot; startup and enable within 0.002% and 0.011% at 200 us. With mismatch the DC decks of the other states did not hold: over 12 seeds at tt and 37 C, a sweep of a state source found no operating point for 4 seeds and dropped single states of others to the zero-current state (mu 0.01 to 0.03), one fresh operating point per state took 80 to 500 s and still failed, and walking the select lines in tenths of a state drove the group logic through mid-supply and collapsed the core. Even without mismatch a fresh operating point in each state found the running core in eight states and a near-zero state (mu 0.035) in states 3 and 6, and the sweep from state 2 failed at state 3, so the node sets of the state-0 deck do not carry to the others. The spread of the state average over the 8 seeds that ran (0.0066 in mu, about 4.4 C) holds collapsed states and is no figure. A first try with an emitter resistor in every group and no emitter switch had no operating point at all (VB 0.43 V, P 1 nA): identical groups under one base carry equal currents, so the 1:1 mirror cannot balance one group against eight. The emitter switches are there because an open 0.15/0.13 lv NMOS with 55 mV across it and its gate 55 mV under its source leaks 20 pA at ff, 70 C (48 pA at 1/0.13, more at longer L), and nine of them between e2 and e1 would move P by three times their sum. The next step is a start for every state (node sets per state, or each state reached by a short transient from the last) before the trim search, the model and the agreement bench can run on it.

- **Rotating core, attempt 2: DC decks still fail, a transient that steps the states does not (open, case M1).** On the tree of fa9d715 (branch rotation: main merged into the rotating core), tt, 37 C, code 8, schematic. What failed: a fresh operating point of each state with the trim search's `reltol=1e-6` never converged, even without mismatch (gmin and source stepping failed, then ngspice's transient op); with `reltol=1e-4` and node sets on e1, e2, e4, ecom, n1b and every group's collector and emitter, state 0 and 1 converged in 6 s without mismatch, but over three seeds one to three states of ten still fell to ngspice's 10 us transient op, whose unsettled result (Rz carrying current, mu 0.03 to 0.18) looks like a second state and is not one; a DC sweep of the state, abrupt or in twentieths with the select lines through mid-supply, lost the running core in a state change, and ngspice's own transient op (`optran`, 600 us) stopped at its first step. Cause: not found beyond Newton's start; the circuit is the same in every state but for which group carries which role. What works: a transient that holds code and temperature, starts in state 0 and steps the state source every 200 us with 2 ns edges, as the control does, reads each state's P and sink over the last 20 us; its values agree with the DC operating points where those converged to within 2.6e-5 of P (seeds 1 and 7, ten states), about as far as DC runs of one seed at `reltol` 1e-4 and 1e-5 lie from each other, and a point 40 us earlier agrees to 1.4e-6, so the loop has settled. Its read-out is not smooth to better than about 0.15 C: the nominal curve taken from it (no mismatch, -10 to 80 C in 5 C steps) scatters by up to 0.15 C about a cubic, and one run with `vntol=1e-7` read P 0.33% lower in every state than the same deck with `abstol=1e-14` or `method=trap` (those two agreed to 3e-6), which is not explained. Its own failure: in 14 of 124 runs ngspice stopped with "timestep too small" in the first nanosecond of a state edge or at the first time point, naming an HBT of group 0 (10 of the 60 runs with mismatch in one class only, 4 of the 42 with `abstol=1e-14`, none of the first 22); of the three that were run again with `method=trap` or with `itl4=100`, each ran through with one of the two, so it is the knife-edge of tool-notes rather than a state of the circuit, but the group logic does break before it makes: in the group leaving Q1, the Q1 emitter switch takes its gate straight from the sel line while the Q2 emitter switch waits for an inverter, the NAND and another inverter, and the Q1 cascode opens one gate before the Q2 cascode closes, so for a few gate delays the group's eight emitters or collectors have no path; the conversion bench would meet this ten times a conversion. The role hold (branch rotation, e41120a) gives about 8.5 ns of overlap at a state edge and did not end the stops: one of two runs of it stopped at an edge, and over the 379 transients that stood in for the trim search 42 needed another option (`method=trap`, `itl4=100` or `vntol=2e-6` or `5e-6`); `vntol` of 5e-6 or 2e-5 did not bring the DC operating points back (one to three of ten states still fell to the transient op, three seeds). One lead for the DC decks: with KLU in place of SPARSE at the trim search's `reltol=1e-6`, seed 1 found seven of the ten states in 56 s, where decks of the same seed with SPARSE at this reltol spent minutes a state in gmin and source stepping; dropping `pivrel=1e-6` or `rshunt`, or more Newton and gmin steps, did not help. Next: the trim search and the model's core simulations on this transient within CI's time, and the layout's resistor blocks and role holds.
- **Rotating core, attempt 3: the DC decks hold on the schematic, not yet on the extracted core (open, case M1).** The rotating core was rebuilt as `spice/current_core_rotating.spice` (its earlier netlist had not landed) and brought up beside the macro's own core, with the trim search of `make rotation`. What failed first: fresh operating points of each state, as in attempts 1 and 2 (at tt without mismatch, nine of ten states went through gmin stepping, one of them for four minutes, and state 9 found none). Cause: Newton's start, not the circuit. The core is the same in every state but for which group holds which role, so state k's operating point is state 0's with the groups' nodes moved on by k and, in the odd states, the chopped devices' nodes swapped. With state 0's whole solution moved that way as node sets, every state of five draws at tt solved by Newton alone at reltol 1e-6 in about 1.3 s, and a transient that stepped a draw through the ten states every 100 us read the DC values of every state to within 30 ppm of mu over the last 20 us of each. The start of state 0 is still marginal: with a few node sets it failed for one to three draws in twenty at slow_cold under any one option set, so it tries five in turn (reltol 1e-4, more Newton iterations, the pivot threshold of core_start.inc, reltol 1e-6), each of which found draws that another missed. Two sizing faults met on the way: a fixed unit that biases vcasp through 4 units to ecom carries about 45 nA, six times the old unit's share, which pulled vcasp to 0.25 V until the 0.15/60 diode became 0.5/60, and 0.3/0.13 chop switches dropped 34 mV at pc (near 0.5 V at tt), so they are 1/0.13. Still failing: on the extracted core the same node sets do not converge (ngspice reports NaN in the HBTs' temperature limiting at the first iteration and falls to gmin stepping, 1 to 3 minutes a state); the extracted HBTs run with self-heating and their internal nodes cannot take node sets, which is the likely cause, not confirmed. A copy of the extracted netlist with selft=0 on every HBT lost the NaN but still went through gmin stepping. So the rotating core's figures (doc/design_review.rst, Mismatch budget) are on the schematic. In the model's DC decks, which sweep both packet states, node sets on the steering pair's drivers (taken with the packet off) made the packet-on sweeps fail for two of the first eight draws at slow_cold; those nodes now get none, and one draw at tt needed a sixth start, at reltol 1e-3. And the check of junction leakage misses: the draw without mismatch reads 0.35, 0.32 and 0.29 C higher at 0, 37 and 70 C with gmin 1e-15 than with the default 1e-12 at tt, and 0.25, 0.23 and 0.22 C higher at fast_hot, against 0.1 C; P moves by 0.07% (80 pA) and the sink by 0.008%, as in the core before the rotation.
- **Nominal slow_cold corner at 1.4 C after trim.** With no mismatch, the trim search at slow_cold picks code 9 and reads -0.5 C at 37 C and -1.4 C at 70 C. The wcs HBT corner alone leaves +0.8 C at 0 C and -0.9 C at 70 C after a continuous trim: its lower IS raises VBE by about 12 mV, a PTAT shift of C that a trim of R2, which scales C, removes only at 37 C, and its lower beta adds base current to the C copies (about 40% of the residue).
- **Core not started after en rises.** With the supply held and en rising at 20 us, the current core had not started 420 us later at tt and slow_cold (`enable`, drawn core, CI at 27ff10f: final current 44 pA and 17 pA, and 65 pA at fast_hot). The start-up kick is released by VB through a 1/1 NMOS, which already sinks the starved pull-up's few nA at VB of about 0.1 V, before Q1 conducts, so the core is left almost without current and climbs out by its own loop gain; the review measured 2 to 9 ms. A supply ramp starts it (the `startup` row), because the ramp couples the kick up. A release by a copy of the pair's own current (one pull-up diode, a P/7 copy on n1 into an NMOS mirror that pulls the kick low) started the core within 200 us at tt, slow_cold and fast_hot (0.63% off final at slow_cold, where VB waited near 0.46 V for 60 us; `enable` on the schematic core, a working tree after 7396880 that was not committed), but with it the operating points of `ota_loop` and of `conversion` at slow_cold could not be found by any continuation of ngspice, even with node sets, so it was not kept at first. The operating-point failures were then traced to the OTA's bias (the entry below): both benches hung on ngspice finding the whole loop's operating point with the OTA biased from the core. The OTA-loop bench now biases the OTA through a bounded copy of the C copy's current, and the conversion bench powers the macro up from zero supply in 10 us without an operating point (uic), holding rst until 100 us, as a power-on reset would; with the supply up and this start-up, ngspice found no operating point of the whole macro at ss, 0 C, with or without node sets and a pivot threshold (it had found the one with the earlier start-up). With those benches the pair-current release is kept: on the drawn core, a tree of 5636ee2, the core is within 1% of final 23, 55 and 99 us after en at fast_hot, tt and slow_cold (`enable`) and the row is met at every corner and crossing; the conversion's count errors are 0.68, 1.28 and 1.13 counts at tt, slow_cold and fast_hot, and the OTA loop keeps 86.1 and 89.4 deg at tt and slow_cold. The release branch carries P/7, 9 to 22 nA over the corners.
- **Trim search without an operating point for two draws.** In the CI run of 28eb989, fast_hot samples 13 and 15 found no operating point at code 8 (ngspice called the matrix singular at the base nodes of the drawn core's zero-bias dummy HBTs), so 58 of 60 draws were read. The trim search's deck now carries the node sets and pivot threshold of the OTA-loop bench: both draws converge, and every other draw reads the same (`trim_search` at tt, slow_cold and fast_hot, the tree after c7ea3e8).
- **No operating point for the OTA loop with the drawn core at ss, 0 C.** `ota_loop` at slow_cold ran into the 30-minute time-out in the CI run of 7396880: every continuation of ngspice (gmin stepping, source stepping, the transient start) failed, naming the internal nodes of the drawn core's dummy HBTs. The self-biased core has a state with no current beside the running one, and the 47 dummies, all terminals at vssa, have internal nodes whose conductances lie far below the rest of the matrix. Removing the dummies from the extracted netlist let the first point converge, but not all twelve. Node sets near the running core's voltages together with a pivot threshold of 1e-6 converge eleven of the twelve points by gmin stepping in 40 s (copies of the CI deck of 7396880 run outside signoff), and the time-out is gone; either one alone converged fewer. The deck now carries both. The twelfth point is the open one below. At two crossings they are not enough either (3 of 12 points fail at ss, 1.32 V, 0 C and 8 of 12 at ss with bcs, 1.32 V, 70 C), nor are node sets at the hot VB or the netlist without dummies; this stays open. At slow_cold one of the twelve points (packet off, vint 0.15 V under sum) is in fact found only by ngspice's transient fallback, which ends with the 1e6 H feedback inductor unsettled (sum 1.05 V and vint 0.75 V against vcm 0.6 V): its loop gain is 2 dB at 10 Hz, crossing at 4.7 MHz, and it gave the 78.6 degrees that CI at 27ff10f took as the row's figure. The post-processor now refuses a state whose loop gain at its lowest frequency is under 60 dB (the working states read 84 to 90 dB), so the row has no value at slow_cold and stays open; node sets on sum, vint and out did not help. The cause was found later: the OTA takes its bias from the core's C copy, and while gmin stepping moved the core through currents far from its own the OTA followed them and ran to NaN. The same loop with the OTA biased by a fixed 70 nA converged at once, and a copy through a current-controlled source with no bound, or with only a lower one, did not. The bench now biases the OTA with the C copy's current through a current-controlled source bounded to 30 to 300 nA (the copy carries 70 to 116 nA at the corners and crossings) and stops if the bound acts; with the node sets and pivot threshold kept, all twelve points converge without the transient fallback at the three corners and the four crossings (`ota_loop`, drawn core, tree of f973567: 86.2 deg tt, 89.5 slow_cold, 81.1 fast_hot; 89.6, 81.0, 90.4 and 81.2 at the crossings). A damped inductor with a 40 ms transient fallback was tried first and converged fewer points.
- **Operating points of the extracted rotating core in gmin stepping (case H1).** The 46 dummy npn13G2 units of the drawn core had every terminal on vssa, and the kit's npn13G2 returns NaN at zero bias, so every operating point of the extracted core fell to gmin stepping. The dummies now sit as diodes on kd, the start-up detector's node (242 mV at slow_cold, 181 mV at tt, 116 mV at fast_hot), and draw 64 to 89 pA together; at tt P moved from 105.8422 to 105.8424 nA. With node sets taken from each corner's own solution, the extracted core now solves by Newton at tt and slow_cold (1.6 to 1.9 s), where the zero-bias dummies took gmin stepping (9.4 to 10.2 s). Two causes remain. A deck without node sets (`core_op`) still starts cold and falls to dynamic gmin stepping, which completes, at every corner, as does the schematic at tt without any dummies. And from 50 C up every npn13G2 with self-heating on returns the same NaN at some Newton iterate, a lone unit too at any bias from 0 to 0.5 V; the extracted netlist carries no `selft=0`, so at 70 C the operating point takes gmin stepping whatever the dummies. Cold starts also changed from one layout to the next: the schematic with the dummies as one `m=46` instance failed at slow_cold where two of `m=23` converged, and `core_supply` lost its operating point at some corners on earlier layouts.
- **Core loop at 49.8 degrees at fast_hot with the drawn wiring.** The rotating core's loop with the drawn core's wiring read 48.99 degrees (state 3) to 49.78 degrees (state 0) at fast_hot, against 76 degrees without wiring. The group emitter nets alone cost 14 degrees, because the pair's net transconductance gm1 - gm2 amplifies a lag in gm2. More nulling resistance lifted the loop gain above 0 dB at high frequency at slow_cold from 18 units on, so the Miller capacitor went from 50 by 50 to 60 by 60 um: 62.10 degrees worst at fast_hot, 71.92 at tt and 77.54 at slow_cold. The unity gain falls by about 1.5 times, which slows the settling after each state step.
- **The 256-cycle conversion reads high with the rotation (case H4, open).** The conversion rotates the states every 25.6 cycles, 32 times as often as the product's 8192-cycle conversion. Each step leaves P above its DC value for tens of microseconds (read from the integrator's residue: the first state, which follows no step, reads the DC mu, and every later state reads high), so the count reads 143 against 256 mu = 140.0 at tt and 133 against 129.4 at slow_cold. The sink spikes at each step (schematic, slow_cold: -12% and +8% for 2.4 us) are not the cause. The fix is a core whose loop settles a step faster, or less charge moved at a step; the model carries the step's charge and agrees with the transistors within one count.

## Packet switches

- **Input cascode in triode.** The low-voltage cascode biased from a separate P/4 copy went into triode because the kit's long lv NMOS threshold is only about 0.16 V. The input became two stacked diodes, so the sink's drain matches the diode's.
- **Gate tunnelling.** 3/120 stacks lost 0.3% (tt) to 1.4% (ff, 70 C) of their current to their gates. Wider, lower-Vgs 6/100 stacks and a nine-unit replica on sink_top cancel it.
- **Stacks too wide.** 10/60 stacks were too soft at fast_hot (ratio error 0.2 to 0.3%). The 6/100 stacks fixed it.
- **Drivers without feedback delay.** The pair charge was -0.13 fC because both gates moved together. A two-inverter delay in each cross-coupled NAND brought it to about 0.03 fC.
- **Bench tolerances.** Default ngspice tolerances read -0.51 fC instead of 0.017 fC. The pair_charge bench sets its own tight tolerances.
- **Pair charge with the real integrator, and its supply dependence.** The model's switching bench, with the real integrator, comparator and wire loads, read -0.73 fC for one on and off pair at tt, 1.2 V, 37 C (the pair_charge bench, with sum held by a source, reads 0.012 fC), and -0.86 fC at 1.14 V against -0.38 fC at 1.32 V. That is 0.77 C of supply shift at tt in the model, against 0.3 C allowed. Two causes. The sum node steps by about +13 mV and -13 mV against vcm with the packet state (the OTA's input error is I x Ccomp / (gm1 x Cint)), so tail steps by about 10 mV at each edge, and the 5 pF of replica gates on sink_top held the cascode source still for about 1 us, so the sink fell by the step over the cascode's 9 MOhm and about 0.6 fC of each packet left through dump. Second, the NMOS switches' gates swung to vdda with an overdrive of 31 mV at 1.14 V and 207 mV at 1.32 V, so the charge they coupled at each edge split between sum and dump by an amount that followed vdda. The fix: PMOS switches turned on by pulling the gate to vssa, with their n-wells on tail (overdrive set by the sum node, no body effect from vdda), NOR drivers with the same make-before-break order, and a 0.47 MOhm rhigh between sink_top and the replica gates. The pair now reads -0.44 to -0.48 fC at 37 C and moves at most 0.011 fC from 1.14 to 1.32 V at the three corners (0.005 fC tt, 0.011 fC slow_cold, 0.001 fC fast_hot); the model's supply shift fell from 0.43, 0.34 and 0.43 C to 0.085, 0 and 0.085 C (tt, slow_cold, fast_hot). The figures after the fix are from the model's runs without mismatch in the CI run of 2568963; those before it from `signoff sim` of the model on working trees before a5b43c0, which were not kept. Tried and not kept: NMOS switches of 0.15u to 0.75u (the supply term changes sign near 0.5u at tt, but at a different width at each corner), PMOS switches with their wells at vdda (0.46 fC of supply term at ss, 1.32 V through the body effect), 2u and 4u PMOS switches (a width-dependent term grows), and 300 to 1800 um of replica resistance (the drawn core's sweep deck then found no operating point at 1.14 V at tt in the model).

## Model

- **Switching runs from a half-way latch.** The first switching deck let the comparator's SR latch find its own operating point, and it settled half way (bs at 0.61 V at tt). Both switches were half on, the sink's cascode went into triode, and its gates were still 50 mV off for microseconds after the first edge, so the first packet read 40 fC too much. en now holds the latch off for the operating point and rises before the first edge.
- **Time step too small in the switching runs.** 3 of 20 samples at tt stopped 1.5 ns after a clock edge, naming the sink's input node pc. The deck carries the conversion deck's edge breakpoints (every 0.25 ns through both clock edges) and the macro's wire loads on sum, vint, pc, bs, bs_b and int_reset, and the log check fails on "Timestep too small" and on aborted runs, which it had not caught: a failed measure had printed 0.
- **No operating point at ss, 0 C with the integrator in the DC deck.** With the integrator on the held summing node (output held too, bias from the bounded C copy), gmin and source stepping and the transient start all failed at slow_cold. The integrator's leakage now comes from a deck of its own, and the core's DC deck is the trim search's circuit with a packet-state switch.
- **No operating point for one supply sweep of one draw.** At slow_cold, sample 20, the DC deck found the operating point at 37 C for both packet states in its temperature sweeps, and then, for the packet-on supply sweep at the same 37 C and 1.14 V, gmin and source stepping and the transient start all failed, naming a dummy HBT of the core, after about 13 minutes. Every `dc` command starts again from the junctions, and this draw's start is marginal. A deck that fails now runs once more with more Newton iterations (itl1 and itl2 at 500), which found every point of that draw in 38 s; both logs are kept. The first retry set gmin to 1e-15 instead; see the next entries for why it was dropped.
- **Time step too small in the offset deck.** At fast_hot, sample 19, the comparator's offset search stopped with "Timestep too small" at the comparator's gated clock node clk_b, so the model had no offset for that draw. The offset deck had no breakpoints at the clock edges, while the switching deck had them. Both decks now take the same edge breakpoints (every 0.25 ns through both edges of every period), and the draw's offset reads -2.25 mV; the 20 draws at fast_hot all ran (`signoff sim` of `model` at fast_hot on a5b43c0).
- **Agreement's transistor run without its control.** In the CI run of bafc2ef the agreement bench's conversions never left reset at any corner ("measure t_start out of interval"), while the conversion bench, the same deck, ran. ngspice warned of 4 and 15 co-simulator ports against 0: d_cosim had not loaded the compiled control. The bench named the build by its absolute path, and once an init file has run ngspice lowercases that path; the clean clone sat in a folder with a capital letter. signoff copies the build into the run folder for the conversion bench, so that bench was not hit. The agreement bench now copies it there too and names it from there, and it fails at once if the build is missing.
- **No operating point in one trim search draw, and a retry that changed the draw.** In the same CI run the trim search's temperature deck at tt, sample 9, found no operating point at 37 C (gmin and source stepping and the transient start failed at a core HBT), after the sink gained its replica resistor. A retry with gmin at 1e-15, as the model had, found it, but the CI run of 1c68277 then failed the trim search's own check that the temperature run reads the code search's mu at 37 C: 0.528474 against 0.528023. ngspice's default gmin of 1e-12 S across every junction carries about 80 pA in this core, so 1e-15 raised P by 0.08% and lowered the C copy by 0.1%, about 0.3 C: a different circuit, not the same draw found another way. The model had done the same in two draws (tt sample 20 for its codes, slow_cold sample 20 for its sweep), where no check compares the decks. Both benches now retry with itl1 and itl2 at 500, which leaves the equations alone: at tt sample 9 the retried deck reads code 2 at 37 C as the code search does to 1 part in 10^7. All decks keep the default gmin, as the nominal curve does.

## Integrator OTA

- **Low gain with plain NMOS.** DC gain was 45 to 52 dB because the lv NMOS Early voltage is 1 to 2 V. Self-cascode composite NMOS devices raised it to 79 dB or more.
- **Wrong gain reading.** Gate leakage on sum against Cint made the gain read at 0.1 Hz look like 43 dB at fast_hot. The loop benches take their DC path through a 1e6 H inductor and read well above its corner.
- **Low margin with a starved driver.** The margin was 29 degrees when a 170 nA sink left the driver about 45 nA. The output sink became 3.3 bias units, Cc 180 fF, and the nulling resistor was set so the zero stays in the left half plane.
- **Too much nulling resistance.** 520 kOhm or more gave margins above 90 degrees but only 6 dB of gain margin, because the loop gain sat near 0 dB. Rz is about 325 kOhm.
- **Offset and mismatch.** A 0.5/0.5 PMOS mirror gave 8.8 mV offset sigma and 54 degrees worst margin under mismatch. A 1/1 mirror and the larger Cc fixed both.

## Comparator

- **Decisions wrong with the 10 kOhm vcm source.** The kick at the tail edge pulled the vcm pin down by 35 mV (95 mV at 0.8 V) during the decision, while vint on its 2 pF barely moved. A 2 pF cap_cmim on vcm inside the block makes the kick common mode; 1 pF still left 0.6 mV of offset.
- **Hysteresis above 3 mV.** A set-reset latch fed straight from the StrongARM outputs loaded them differently with the stored state, so each decision followed the previous one. Identical skewed NAND buffers now sit between the StrongARM and a NOR latch.
- **Timestep too small at clock edges.** Block runs of 300 us stopped at random edges. `rshunt=1e12` cleared it, and the whole-circuit runs carry it too.
- **Numerical noise in small decisions.** At reltol 1e-4, decisions at 0.4 V common mode scattered by up to 0.7 mV at the ss corners. The block benches use reltol 1e-5. The conversion is charge balanced, so a wrong decision at such small inputs only moves the residue and not the count.

## Control

- **Rotation fault no longer applied.** Once chop became a decode of sel (high in the odd states) instead of a register of its own, the planted fault that skips a rotation state patched a line that was gone. The patch was written again against the decode, and the logic bench catches it.
- **Icarus refused a force from a task argument.** The testbench forces a bad sel pattern from a task, and Icarus rejects `force` of a value held in an automatic task argument. The pattern now goes through a static variable of the testbench.
- **A pattern that is not one-hot kept its conversion valid.** The pointer only rotated what it held, so a bad pattern at power-up lasted until the next clear, up to 8.2 ms, and that conversion was marked valid. The control now reloads state 0 in the next cycle whenever sel is not one-hot, and a conversion that met such a pattern ends without valid and keeps the previous count. Two bits flipped at once into another one-hot pattern are not detected.
- **Power-up without rst gave a valid but wrong count.** The documents let a user with en tied high take the supply ramp as the start of the sequence. Registers that power up in the conversion state with a one-hot sel and no upset flag raise valid at the end of that conversion with whatever the counter held. The RTL is unchanged. The README and the datasheet now require rst after power-up.

## Whole circuit

- **Conversion run too slow.** The first whole-circuit deck ran `tran 5n`, which also capped the step at 5 ns, and took about 13 minutes for 266 us at tt. Most of the time now goes to the clock edges, where the comparator, the clock buffers and the logic bridges switch; a run takes 12 to 15 minutes a corner.
- **Timestep too small at clock edges.** Whole-circuit runs stopped at a clock edge, at a time that moved with every change of step cap or option (tt at 143, 199 or 181 us, slow_cold at 68 or 35 us, fast_hot at 184.5 us), with ngspice naming Q1 or n1 of the core, which were quiet at that moment. The runs that got through gave the same counts to the last digit, so the failure is numerical. More transient iterations a timepoint (itl4 = 200) with the step capped at 50 ns got through all three corners; neither itl4 = 100, nor a 200 ns cap, nor trapezoidal integration, nor dropping rshunt, nor a two-inverter clock buffer in front of the logic bridge did. Those options only moved the failing timepoints. The cause: ngspice stepped from the corner of a clock edge 1.5 to 5 ns at once, so the clock buffer, the comparator and its latch switched inside one step and Newton could run away to NaN, from which no shorter retry recovers; the node it named was only where the NaN first showed. Zero-volt pulse sources tied to nothing now put a breakpoint every 0.25 ns through both edges of every clock period. Over twelve clock phases of the first 30 us (`benches/clock_phases.sh`, drawn core, 403a51a) the deck failed 3 of 48 runs before (tt, slow_cold and ss at 1.32 V, 0 C, one each) and none after; the table is in the design review, case F3.
- **Reference core in the transient.** The reference core and sink that give mu ran beside the macro through the whole 266 us transient although their currents are static. The deck is now read twice: the reference alone for an operating point, then the macro alone for the transient. Three conversions side by side on 8 cores took about 20 minutes each in CI at 883ccba; now they took 891 s (tt), 634 s (slow_cold) and 663 s (fast_hot) side by side with other runs on the same 8 cores (drawn core, 403a51a).
- **Reading shift over supply above 0.3 C.** The `core_supply` sweep at 37 C (schematic, 92b98e9) gives a mu shift of 626 ppm at tt (about 0.41 C), 610 ppm at slow_cold and 833 ppm at fast_hot for 1.14 to 1.32 V. A C copy moves by 0.05 to 0.07% only (about 0.1 C), so uncascoding MP5 and its copies together did what it should. The P path moves by 0.2%: the ratio IC1/IC2 of the PTAT pair shifts with supply, which points to leakage into n2 (64 collector-substrate junctions of Q2 and the start-up switch) and to the Early effect of the pair at 1.6 to 12.5 nA a unit. Cascoding MP1 and MP2 on vcasp did not change it. A later split at tt and 37 C (a copy of the core_supply deck run outside signoff, on 92b98e9) shows the R1 current rising 0.094% and the Q1 emitter current 0.158%, while the two mirror devices hold their currents to 0.001%. Ra is as large as R1, so the Q1 to Q2 emitter current ratio goes into P one to one. The start-up switch's drain leakage (108 to 117 pA) gives 0.02% of the 0.2%, and the P copy path adds 0.05%. Mended in the core (see Current core: cascoded pair collectors): mu now moves 87 ppm (tt), 74 ppm (slow_cold) and 104 ppm (fast_hot), `core_supply` at 37 C, drawn core, 403a51a. The supply_shift row itself stays open until the model is built.
- **Conversion over the 30-minute limit with the rotating core.** With the rotating core drawn and extracted, the tt conversion ran 53 CPU minutes (491,000 Newton iterations, about 400 time points a clock period at 4 to 7 ms an iteration, half of it in the PSP model). The ten zero-volt breakpoint pulses through each edge cost about 100 points an edge, because each breakpoint restarts the integration at first order with a tenth of the step. ngspice also lowers trtol from 7 to 1 for the whole circuit once it holds XSPICE devices, so `trtol=50` in the options changed nothing. And 96 clock periods ran while rst held the control. The clock now stays low until shortly before rst falls, two sine and cosine bursts into 10 fF hold each step through an edge under 0.25 ns by the truncation error check alone, and `set xtrtol=7` gives the transistors the default back. The same tt conversion then took 28 CPU minutes and 218,000 iterations with the count unchanged (143). A cut of chgtol to 1e-13 stopped at 104 us with "Timestep too small" and was not kept.
- **Node set stopped the deck on the extracted core.** The reference core's node set named nets that only the schematic has (the copies' drains, vcasp) with expressions of vdd, and ngspice stops with a syntax error on an expression set on a missing node, so every conversion on the extracted core failed before its first analysis. The node set now names only labelled nets.
- **Reference operating point lost at slow_cold.** With the node set mended, the reference core's operating point at ss, 0 C still fell through gmin and source stepping to a transient start that left P at 0.3 nA (mu 0.005). The reference now starts up from a supply ramp as the macro does and is read as the mean of 250 to 300 us (P 72.25 nA, mu 0.5055 at slow_cold in 68 s).
- **Core not settled when rst fell at slow_cold.** On the drawn rotating core the startup bench at slow_cold reaches 1% of final at 101 us and 0.1% at 136 us, past the 100 us rst hold. rst now holds until 150 us, with the clock idle until 146 us, so the longer hold costs almost nothing.
- **Slow_cold conversion lost its time step on the final layout.** In the CI run of e0bffaa the slow_cold conversion stopped at 5.26 us of the supply ramp with "Timestep too small" at the cascode bias diode XQcd, while the same deck on the drawn core before its Miller capacitor grew and its dummies moved to kd had run through (count 133). Open.
- **OTA loop without an operating point at slow_cold.** In the same CI run the OTA loop deck with the drawn rotating core failed gmin and source stepping at slow_cold and its transient start ran into the 30-minute time-out. Open.
- **Model draws past their time-out on the extracted core.** In the same CI run each model draw on the extracted core ran 30 minutes without finishing, beside seven others; the state decks' temperature sweeps at 50 C and above fall to gmin stepping (case H1). A trial with `selft=0` added to every extracted npn13G2 line of the model's netlist copy made state 0's start slower (230 s and unfinished against about 4 s at tt), so it was not kept. Open.
- **Dummies on kd still send fast_hot into gmin stepping.** At fast_hot kd sits at only 0.143 V, and every state of the model's DC decks on the drawn core fell to gmin stepping there (sample 1), one state failing both gmin methods; with the dummies left out of a copy of the netlist every state solved by Newton. At tt and slow_cold (20 samples) no draw took gmin stepping. A higher bias node for the dummies is the next step. Open.
- **Slow_cold conversion: the fix.** The NaN at XQcd came with the 10 us ramp alone: on the first 20 us of the slow_cold deck, ramps of 5, 12 and 20 us ran through, and 5 and 12 us at tt and fast_hot. The macro's supply now ramps in 5 us (the reference core keeps 10 us, and the startup bench keeps its 10 us row). The whole slow_cold conversion then ran through: count 133, 3.59 counts, 1.042 uA, 21.5 CPU minutes (signoff sim on the tree after 8585095). The step charge of case H4 still holds the count high.
- **Model draws at fast_hot: the fix.** The gmin stepping at fast_hot came from the node set on kd, not from the dummies' bias itself: one npn13G2 held at 0.15 V by a voltage source also needed gmin stepping, while fed 2 pA or 20 nA it solved by Newton. With kd left free in every state, state 4 of fast_hot sample 1 solved by Newton in 4.4 s (it had stopped with "Timestep too small" after 412 s), with or without selft=0. The start also leaves ka, kc1 and kick free, since with kd alone free it still fell to gmin stepping at fast_hot. Three fast_hot draws then ran with no gmin stepping, 183 CPU seconds each (signoff sim of the model bench, nominal and two samples, tree after 8585095).
- **OTA loop at slow_cold still open.** The node sets of the groups' roles from the model's start (benches/core_roles.inc) brought the first two of the six points to an operating point by dynamic gmin stepping, but the third (packet off, vint high) and the later ones failed gmin stepping, source stepping and the transient start, also when the points were stepped by alter without a reset. The deck ran into its 30-minute time-out (signoff sim, slow_cold). That include was not kept: it did not bring the row, it was not run at tt and fast_hot, where the labelled nets alone had reached every point, and it wrote the model's start out again as 1,300 generated lines.
- **CI stopped at the first configuration.** `.ci/run` ran `signoff run` under `set -e`, so a failing current_core (a pending row under which nothing failed) ended the run after 94 s before zamtherm was judged. Every configuration is now run, and the script fails at the end if any failed. The stale row is removed.
- **core_supply without an operating point on the drawn core.** The core_supply deck (the core and sink at 37 C, supply swept) found no operating point at tt, slow_cold or fast_hot with the drawn rotating core: gmin and source stepping and the transient start failed (signoff sim on the tree 77a5666). Its node sets are still the labelled nets of benches/core_start.inc; the model's start by role, which solves the same core by Newton, is the next step. The enable bench on the same tree settled within 0.0004%, 0.040% and 7e-6% at tt, slow_cold and fast_hot.
- **Extracted units with self-heating on.** Magic writes every npn13G2 of the drawn core with its size alone, so the extracted netlist ran all 128 units with the kit's default selft=1, where the schematic gives selft=0. With a thermal node in every unit the kit's model printed "The temperature limiting function received NaN" and the core_supply deck found no operating point at any corner. The same deck with selft=0 on the extracted lines solved at once at tt (9 s). The project's extraction (`make extracted`, layout/extracted.py) now adds the schematic's selft=0 to Magic's netlist, and signoff/zamtherm.toml simulates that file. Self-heating at these currents is under 1 mK.
- **Dummy units on kd stalled the solver.** With selft=0 the OTA loop at slow_cold and one tt model draw (sample 9, state 6, the draw that had run into CI's time-out) still failed gmin and source stepping and the transient start, ngspice naming a dummy unit on kd (x674). The dummies are drawn tied to vssa again, and the project's extraction drops every device whose terminals all share one net (46 npn13G2 and 8 rhigh dummies), as LVS does. `signoff run signoff/current_core.toml` passes with them (80,455 um2).
- **OTA loop lost its working point at tt on the project's extraction.** In the CI run of d823067 (stopped after the loops), and again in that of b107a62, the OTA loop deck at tt fell through gmin and source stepping to the transient start at its first point, whose point read -2.5 dB of loop gain at 10 Hz, so the post refused it; fast_hot still read 76.75 deg, and slow_cold found no point. On Magic's netlist with self-heating on and the dummies on kd, tt had read 82.84 deg (CI of e0bffaa). The deck's node sets (benches/core_start.inc) were taken on the former netlist, and the transient start cannot settle the 1 MH DC feedback inductor. Open.
- **Typical conversion within its row on the project's extraction.** The same run read count 142 against 256 mu = 140.0 at tt, 1.995 counts against 2 (143 and 2.99 counts on Magic's netlist). The step charge of case H4 is still there; the count sits at the edge of the row.
- **One model draw without a point in a DC sweep.** In the CI run of b107a62, tt sample 16 found no operating point at the fifth step of state 1's DC sweep (ngspice names the Q2 unit x720), and the retry with 500 Newton iterations ran past the bench's 30-minute time-out, so temperature_error, trim_reach_used, untrimmed_spread and trimmed_error_37 each lack one value; the other 59 draws ran with no gmin stepping. Open: a smaller step or a restart from the sweep's last point are the next trials, with a failed retry ending the draw at once rather than at the time-out.
- **The count was documented as 8192 mu within one count.** On transistors each packet carries less than the DC sink current, because the summing node moves between cycles with and without a packet and the sink's tail follows it, so the count reads slightly above 8192 mu of the DC currents. The offset changes little from 0 to 70 C and the one-point trim takes it out. The README and the datasheet now say so, and give the untrimmed error as the model's against the nominal curve from the DC currents.
