Design review
=============

The plan of the rail monitor was reviewed before the first circuit, again after the first circuit missed the hysteresis row, when stage B became a mirrored leaker, and a third time after the drawn core was run off the paired ramps, when sf and fs became CI corners and every pairing of process, temperature and slope became a crossing (R17 to R23), and a fourth time after the extracted netlist behind the figures was read (R24 to R32). A second reading of the plan and the specification added one case on the measurement definitions (S1), and a reading of the documents one on a rail that stops inside the band (S2). The fast power-down at low passives, run as a crossing, added C1, and the hysteresis and shift judged at 0 C on 1 V/ms added C2. The table keeps each failing case, how bad it is, what was done, and the test or run that now covers it.

Runs named below:

- "Sign-off" is ``signoff run signoff/rail_monitor.toml`` (every row at tt, ss_cold, ff_hot, sf and fs, with the rows' mismatch samples) on the detector core extracted from its layout, with the output buffer as a schematic.
- "Grid" is the grid bench of the same configuration (code 100 at 0, 27 and 70 C on 0.01, 0.1 and 1 V/ms at every corner), which feeds the rows ``grid_function`` and ``grid_early`` in the sign-off.
- "Core" is ``signoff run signoff/detector_core.toml`` (DRC, LVS, extraction, core_hysteresis and the layout fault).
- "Crossings" is ``make crossings`` (doc/crossings.rst), on the extracted core.
- "Block" is ``scripts/block_sim.py`` on a deck of benches/blocks/ at the corner given, on the schematic.
- "Schematic" is ``signoff sim signoff/rail_monitor.toml ramp lag ripple current trim tempco switch_drop`` on the schematic with its estimated loads, before the drawn leaves dropped them.

.. list-table::
   :header-rows: 1
   :widths: 6 28 14 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - ss at 0 C on a 1 V/ms rail: leakers 18 to 250 pA against well loads of tens of fF give 90 to 180 mV of lag.
     - Breaks hysteresis, function and temp_shift_cold.
     - The slow ramp goes with ss_cold and the fast ramp with ff_hot. Slow devices on the fast ramp were a crossing outside CI and are now points of the grid. The mirrored stage B and stage A's compensation mirrors close the CI corners. ss at 0 C on 1 V/ms reasserts at 0.722 V with nominal passives and at 0.652 V or more with low ones (crossings). Its hysteresis there (322.7 mV) and its shift to 0 C stay out of reach (C2).
     - hysteresis, function and the lag rows at every corner (sign-off). ``grid_function`` at ss, 0 C on 1 V/ms (sign-off), and the crossings with ``va`` on the falling ramp and the mirror's V_SG.
   * - R2
     - The falling edge of ``vc`` waits on MP5's leakage, so ``rst_n`` may never reassert on a fast falling rail.
     - Breaks function at the crossing.
     - A long-L NMOS finisher gated by ``vb`` pulls ``vc`` down. Stage C follows B within 1 mV on both edges at the CI corners (block, n_detector).
     - function counts the reassert at every corner (sign-off). The reassert at ss, 0 C on 1 V/ms, once missing through stage B and ``va`` (R10, R16), is now judged in ``grid_function``.
   * - R3
     - Well capacitance is missing from schematics and understated by Magic's area-only extraction.
     - Hides lag margin.
     - Undrawn leaves carried estimates from the kit's diode cards, and the drawn leaves dropped them. The extracted capacitance is compared with the estimates in doc/design_notes.rst. The kit has no n-well to substrate device that Magic extracts, so no well junction is added back as a diode.
     - Design notes (extraction). Every row is judged on the extracted core (sign-off).
   * - R4
     - The trim window is 46.7 to 50 mV, and switch drops make the carry step unequal.
     - Breaks trim_range_up or trim_step_max.
     - Groups at the top of the stack, switches of the units' flavour with their body at the source. With V_B flat against the rail each step is one 23-finger unit plus the switch drops.
     - trim bench and the switch_drop row (sign-off).
   * - R5
     - The current was budgeted at the trip and is judged at 1.8 V, where DIBL raises the leakers.
     - Breaks supply_current with short leakers.
     - The budget is set at 1.8 V. MN1 is cascoded (1.02 from the trip to 1.8 V). MP1 (1.48 to 1.69) and MP5 (2.55) still miss the 1.5 ratio, but the total is met.
     - current bench at codes 000 and 100 (sign-off). Ratios listed as ``budget.leaker_dibl``.
   * - R6
     - A single first-order lag in the model misses a lag that grows with the code.
     - Breaks model_trigger.
     - The lag does not grow evenly with the code on the extracted core (11, 24 and 11 mV at codes 000, 011 and 111 at tt and 0 C), so the model's lag comes from its nodes: ``va`` charges through the stack's exponential, whose slope has a part for each trim pin, and ``vb`` and the mirror gate set B's onset. Their capacitances are fitted from ramps of A alone and of B and C alone at codes 000, 001, 010, 100 and 111, with a part for each trim pin (design notes, Model).
     - model_trigger at every corner (sign-off), which prints the error at each code at 0 C and 70 C.
   * - R7
     - The measurement windows named the wrong edge, and crossings near a 0 V rail compared millivolt signals.
     - Can pass or fail function and ripple_glitch wrongly.
     - Trigger and reassert are named apart. The low window ends at the last upward 0.1 V crossing before the trigger, and crossings count only at a rail of 0.25 V or more.
     - tests/test_waveforms.py: ``test_clean_edge``, ``test_bump_before_edge``, ``test_rail_falling_to_zero_with_offset``.
   * - R8
     - A small MH (0.2 x MN2) gives about 7 mV of hysteresis.
     - Sizing trap.
     - MH equals MN2 (k = 2), for 22 to 29 mV at DC over the corners and temperatures (block, n_detector).
     - hysteresis row at every corner (sign-off), core_hysteresis (core).
   * - S1
     - An output that sits partly released below the trigger (0.30 V at a 0.65 V rail, half rail crossed at 0.80 V) passed function, ripple_edges and ripple_glitch.
     - Passes a reset output that is 200 mV over the 100 mV glitch limit for 150 mV of rail.
     - function and glitches also fail when ``rst_n`` is above 0.1 V as the rail passes 0.25 V, or when its final rise from 0.1 V to half rail spans more than 5 mV of the underlying ramp.
     - ``test_partly_released_output``, ``test_final_rise_span``, ``test_high_at_gate_is_one_glitch``; ramp and ripple benches at every corner (sign-off).
   * - S2
     - A rail stopping inside the band after a fast ramp can release or reassert there, and at 0 C or fs return.
     - Levels stated for any rail.
     - Stated for a continuous ramp.
     - None.
   * - R9
     - ``vb`` slewed on its leaker's own p-well, so the ramp set the hysteresis (115 mV at tt, 241 mV at ss_cold).
     - Broke hysteresis at two corners.
     - MN1's leakage is mirrored onto ``vb`` (K = 5), and its p-well and deep n-well are gone.
     - hysteresis at every corner and the lag rows of the project's own (ramp trigger against a ramp 1000 times slower, 10 mV an edge), both on the extracted core (sign-off); core_hysteresis (core).
   * - R10
     - The mirror starts from zero, so a fast ramp outruns it, and a holder released by ``va`` lets B trip early.
     - Breaks function at the crossing.
     - The holder watches a copy of MPr into a leaker, holds ``vc`` low with an lvt device, lifts the cascode bias and pulls the mirror gate down until the copy carries current. ``hold`` is drawn short on a 10 x 10 um MIM, since on the extracted core it lost to MP6 at tt, 0 C on 1 V/ms. No point of the grid releases more than 10 mV before its 0.01 V/ms trigger.
     - Crossings at ss, 0 C on 1 V/ms and at sf and fs at 27 C, printing trigger, reassert and the mirror's V_SG at the trigger (failures listed in signoff/pending).
   * - R11
     - The lag budget of the mirrored stage B did not close at ss_cold as written.
     - Breaks hysteresis at ss_cold, or leaves it under 3 mV of margin.
     - Narrow, long MPr (2/8 um) and the holder kept off ``vb``. Stage A's compensation mirrors offset its share (R17). The layout keeps ``vb`` to a short stub.
     - hysteresis and lag rows at ss_cold (sign-off). ``vb``'s extracted capacitance in the design notes.
   * - R12
     - Stage B alone uses most of the sigma budget.
     - Leaves the 15 mV row little margin.
     - MN1 at 550 um2, MPr at 16 um2, MN2 and MH at 6 um2, MN3 at 72 um2.
     - trigger_sigma with its 30 samples and the trimmed trigger's 20 samples a corner (sign-off).
   * - R13
     - The cascode cannot be biased from a node that already exists.
     - Breaks the threshold, start-up or hysteresis.
     - A dedicated leg. The first one, an lvt leaker over two lvt diodes held by a MIM capacitor, fell with a fast rail (R18), so the leg is now a copy of MPr into one standard 2/0.5 um diode. MN1 keeps 108 to 168 mV of V_DS at the release of code 000 over the corners (block, n_detector_release).
     - benches/blocks/n_detector_release.sp at each corner (block) and at every crossing (crossings).
   * - R14
     - The trigger is nearly proportional to absolute temperature.
     - The ±80 mV stretch row fails.
     - The binding ±150 mV rows are met. A kit junction diode or a long lvt diode in the fixed segment was worked out and rejected (design notes), so the hot stretch row stays unmet.
     - temp_shift rows and stretch rows at every corner (sign-off); ``stretch.temp_shift_hot`` in signoff/pending.
   * - R15
     - At a 0.25 V rail the buffer let ``rst_n`` rise at fs.
     - Breaks function at a crossing.
     - The buffer is ratioed for the worst skew: ``rst_n`` stays at 5 mV or less at a 0.25 V rail in every skew at 0, 27 and 70 C.
     - benches/blocks/output_buffer.sp (block, every skew and temperature); crossings at sf and fs.
   * - R16
     - On a fast falling rail ``va`` stays up and the monitor never reasserts.
     - Breaks function at the crossing.
     - Stage A's falling mirror takes its share of S times 0.70 pF straight out of ``va``, and about a fifth of the same current drags the mirror's gate down (R18, R30). An lvt diode on the MIM's plate lets the copies conduct early in a fall (C1). Every process reasserts at 0 C on 1 V/ms, ss at 0.722 V and sf at 0.838 V (crossings). With the third revision's 30-finger limiter on that copy ss and sf never did.
     - ``grid_function`` at every corner (sign-off).
   * - R17
     - The 2.0 pF capacitor on ``va`` pushed S·C into ``va`` before the stack conducted. Where that exceeded I_A, ``va`` rode up with the rail: sf at 27 C on 0.1 V/ms released 91 mV early (-54.7 mV of hysteresis), and tt at 0 C on 1 V/ms released at a 0.369 V rail.
     - Breaks function, the trimmed trigger and the hysteresis at a standard corner on the typical ramp.
     - sf and fs are CI corners, and the grid is two rows of the project's own. The direct capacitor is gone. Stage A is built of 2.9 x 0.5 um fingers for twice the I_A, and two MIM-driven mirrors carry S·C into ``va`` on a rising rail (0.4 pF, through a limiter of 6 of MP1's 15 fingers, so ``va`` cannot ride up) and out of it on a falling one (0.65 pF, 30 fingers). Both are off at DC (design notes, third revision).
     - The locked rows at sf and fs and ``grid_function`` and ``grid_early`` at all 45 points (sign-off); ``make crossings``.
   * - R18
     - The mirror's gate could not follow a fast rail: the bias leg fell with the rail, and at tt, 0 C on 1 V/ms the gate's charge to vss left MPr at 0.12 V of V_SG, so the monitor never reasserted.
     - Breaks function and hysteresis on the fastest specified ramp.
     - The bias leg is a copy of MPr into a standard diode (R13), and a 0.42/4 um NMOS driven by stage A's falling-rail current drags the gate down on a falling rail only. tt, fs and ff at 0 C on 1 V/ms reassert.
     - ``grid_function`` on 1 V/ms at every corner (sign-off); the crossings print MPr's V_SG at the trigger.
   * - R19
     - The first charge rule for stage A (S·ΣC_well at most 0.3·I_A) passed a stage A that missed the hysteresis row at sf, and left out ``va``'s own load.
     - The hysteresis row at sf and the lag rows.
     - Stage A's lag is budgeted directly and sized on the extracted core, since the schematic has no well junctions (the same netlist lagged 5 mV on the schematic and 33 mV extracted at sf). The compensation was sized at sf and ss_cold and checked at sf, 70 C on 1 V/ms.
     - lag_rise and lag_fall at the five corners (sign-off).
   * - R21
     - Stage B's lag was worst at fs (12.8 and 20.5 mV recorded).
     - The lag rows at fs.
     - The new bias leg brought the falling lag to 13.2 mV and the gate drag (R18) to 7.6 mV. Sizing MP6, the finisher, MH's switch and MN2 moved it by 1.6 mV at most (design notes).
     - lag_rise and lag_fall at fs (sign-off).
   * - R23
     - Five corners would put CI past 30 minutes.
     - Misses the aim for CI.
     - The trim, temperature and model ramps end at a 1.3 V rail, past every trigger they record, and the grid bench runs its reference ramp only where the slope is not already the reference. The samples and corners are kept.
     - ``.ci/run`` on a clean clone, timed in the README.
   * - R24
     - Magic gave the substrate taps' p+ diffusion (136.3 um2, 678.7 um) to a PMOS dummy in ``va``'s n-well, so ngspice simulated about 200 fF of junction from ``va`` to vss that the silicon lacks. Without it the third revision released 12.1 mV early at sf and its hysteresis there was 8.7 mV.
     - The sign-off judged a circuit that is not the silicon, and a locked row failed at sf in silicon.
     - Both configurations sign off on Magic's netlist less exactly the taps' area and perimeter, taken off the PMOS terminal that holds them by scripts/substrate_taps.py, which checks that nothing else changed. The stack nodes' smaller lumps are left in place, with their estimated effect in the design notes.
     - tests/test_substrate_taps.py (a netlist that still carries the taps, one that lost more, a missing holder, missing or garbled inputs); every row of both configurations (sign-off, core).
   * - R25
     - The ramp compensation was sized against that junction: on the corrected netlist the 0.4 pF rising MIM led by 12.1 and 7.6 mV at sf.
     - A locked row at sf, the lag rows, and area and current for a load that does not exist.
     - Sized again on the corrected netlist: 0.2 pF rising, 0.55 pF falling without its 30-finger limiter (0.70 pF since C1), the falling-rail pull-down removed, and the gate drag resized to 0.42/3.5 um. The core went from 19,125 to 12,774 um2 (design notes, fourth revision).
     - The locked rows and the lag rows at the five corners (sign-off); grid_function and grid_early; ``make crossings``.
   * - R26
     - temp_shift_cold at sf sat 5 mV inside its limit before the brown-out chain loads ``va``.
     - The brown-out chain would break a locked row.
     - The cold shift at sf is +63.0 mV and the hot shift at fs +138.0 mV against 150 mV (sign-off), with 40 fF for B2's gates counted while sizing. The hysteresis at sf is 28.5 mV on the signed-off netlist and 35.6 mV with B2's load (by hand), so the 30 mV aim holds only once the brown-out chain is in.
     - temp_shift_cold and temp_shift_hot at the five corners (sign-off); sf at 0 C on 0.1 V/ms (crossings).
   * - R27
     - model_trigger, once met at ff_hot, went back into pending at 12.0 mV.
     - A met row eased.
     - Stage A's drop, slope and well charge, B's threshold at the trip and the mirror's ramp current are fitted for each of the eight codes from block runs, never from the whole monitor's trigger. The worst error is 0.7 to 2.3 mV over the five corners, 2.3 mV at ff_hot (model bench, design notes).
     - model_trigger at the five corners (sign-off).
   * - R28
     - CI took 27 min 19 s against the 30-minute aim before the brown-out chain.
     - Leaves no room for the brown-out chain.
     - A mismatch sample of the trim bench searches for its code in two to four ramps in one ngspice process instead of eight, the nominal run at tt still ramps every code, and the tempco bench runs its three temperatures in one process. Every row, corner and sample is kept.
     - ``.ci/run`` on a clean clone, timed in the README.
   * - R29
     - Once a configuration names an ``extracted`` file, ``signoff extract`` on it returns that file, which a clean clone does not have, and a circuit fault's patched schematic no longer matched the named netlist.
     - CI fails on a clean clone, or a fault stops counting.
     - Magic's own netlist comes from a build-only configuration outside signoff/ (``make netlist``). The two circuit faults build with ``make netlist``, and the layout fault with ``make layout`` alone.
     - ``.ci/run`` on a clean clone; the three faults (sign-off, core).
   * - R30
     - Taking out falling compensation could lose the reassert on a cold, fast power-down, unseen under one pending grid row.
     - The chip left out of reset on a fast power-down.
     - The falling copy lost its limiter instead, and every point of the grid reasserts, so no grid point stands in pending. The gate drag (0.42/3.5 um) takes about a fifth of the MIM's current. The reassert levels at 0 C on 1 V/ms are recorded in the design notes.
     - grid_function at all 45 points (sign-off); ``make crossings``.
   * - R31
     - MN2_2 and MH2 at 12/2 um would put a third of the junction back on ``va``.
     - A stage A sized without B2's load would break with it.
     - The compensation was sized with 40 fF on ``va``, the ac gate capacitance of two 6/1 um devices at the trip (31.7 to 40.3 fF). The runs with and without it are in the design notes.
     - By-hand runs with the load (design notes); the lag rows and brown-out rows once B2 is built.
   * - R32
     - The rising limiter (6 of MP1's 15 fingers, 0.4·I_A) does not follow the plan's 0.3·I_A guide.
     - A budget the design does not follow, at the corner that released early.
     - The limiter keeps 0.4·I_A, written beside its size in the netlist. grid_early decides, and no point of the grid releases early with 0.2 pF behind it.
     - grid_early at all 45 points (sign-off).
   * - C1
     - ss and sf, 0 C, 1 V/ms, low passives: no reassert.
     - Chip left out of reset.
     - lvt rising diode on the falling MIM's plate, MIM 0.55 to 0.70 pF.
     - Power-down rows of ``make crossings``.
   * - C2
     - At 0 C on 1 V/ms, hysteresis 4.6 to 387 mV at tt, ss, sf and fs, and shifts to 0 C of +224 and +286 mV at ss and sf, unjudged.
     - Binding rows missed off the CI ramps.
     - Judged and listed. Four attempts show them out of reach within 20 nA.
     - ``make crossings``.

R20 and R22 belong to the brown-out chain and come with it.

Planted faults
--------------

Each fault is a patch under tests/faults/ that signoff applies to a copy of the project (``[[fault]]`` entries). The circuit faults redraw the layout from the patched cells and rebuild the netlist that signs off (``make netlist``) before their row runs, and the layout fault only redraws, since LVS runs Magic on the broken drawing.

.. list-table::
   :header-rows: 1
   :widths: 18 32 14 36

   * - Fault
     - Slip
     - Row
     - Effect
   * - short_stack_unit
     - One finger row of stack unit xu2b drawn with a gate 0.2 um short.
     - lvs (core)
     - LVS reports the size mismatch.
   * - trim_groups_swapped
     - The gates of the bypass switches of groups 1 and 2 exchanged, so trim0 takes two units and trim1 one.
     - trim_monotonic
     - The step from code 001 to 010 is -48.5 mV against +47.5 mV or more (trim bench at tt on the patched copy, extracted core less the taps' junction, fault run of the sign-off). The largest step becomes 98.1 mV.
   * - hysteresis_switch_inverted
     - The hysteresis switch gated by the buffer's middle node instead of ``vc``, which turns the feedback around B negative.
     - hysteresis
     - The hysteresis falls to 3.5, -2.3, 3.2, -3.1 and 5.5 mV at tt, ss_cold, ff_hot, sf and fs (28.5 to 43.6 mV without it), and ``rst_n`` oscillates as the rail falls through the threshold (ramp bench on the patched copy, extracted core less the taps' junction, fault run of the sign-off).

The exchanged trim switches move the model. The model bench fits stage A's drop at each of the eight codes from stage A alone, so on the patched copy the fitted drops follow the patched stack, and trim_monotonic catches the fault. The model figures on the patched copy were taken with the earlier fit, which split the drop by trim pin: ``drop_pin0`` moved from 45.1 to 88.7 mV and ``drop_pin1`` from 88.7 to 45.1 mV at tt. They were not taken again with the code-by-code fit. The inverted hysteresis switch adds a port to the core, and the model bench, which opens the core by its six ports, does not run on that copy.
