Design review
=============

The plan of the rail monitor was reviewed before the first circuit, and a second reading of the plan and the specification added one case on the measurement definitions. The table keeps each failing case, how bad it is, what was done, and the test or run that now covers it. Figures are from the schematic. "Sim all" names the run ``signoff sim signoff/rail_monitor.toml ramp ripple current trim tempco switch_drop`` (every corner, with the mismatch samples of the rows), and "block" names ``make blocks`` (``scripts/block_sim.py`` on benches/blocks/, tt and 27 C).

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
     - The slow ramp goes with ss_cold and the fast ramp with ff_hot. Slow devices on the fast ramp become a crossing outside CI. The fix does not close the hysteresis row here: ss_cold still gives 241 mV (sim all), because the kit's leakers lose about 90 times from tt 27 C to ss 0 C while the ramp is only 10 times slower.
     - hysteresis and function rows at every corner (sim all: function met, hysteresis open). The crossing run is open (``crossing_run`` in signoff/pending).
   * - R2
     - The falling edge of ``vc`` waits on MP5's leakage, so ``rst_n`` may never reassert on a fast falling rail.
     - Breaks function at the crossing.
     - A long-L NMOS finisher gated by ``vb`` pulls ``vc`` down. C switches 2.2 us after ``vb`` crosses its threshold at tt, where MP5 alone would take about 24 us (block, restoring_detector).
     - function counts the reassert at every corner (sim all: met). Block runs show no reassert at ss 0 C on 1 V/ms, which stays open with the crossing run.
   * - R3
     - Well capacitance is missing from schematics and understated by Magic's area-only extraction.
     - Hides lag margin.
     - Every undrawn leaf carries its well loads from the kit's diode cards (area and sidewall) beside its wire loads. The comparison with the extracted wells waits for the layout.
     - Estimates in cells/. Comparison open (``layout.detector_core``).
   * - R4
     - The trim window is 46.7 to 50 mV, and switch drops make the carry step unequal.
     - Breaks trim_range_up or trim_step_max.
     - Groups at the top of the stack, switches of the units' flavour with their body at the source. The unit is set to 43.7 mV so that the whole-circuit steps, which also carry V_B's rise with the rail, land at 46.2 to 48.3 mV.
     - trim bench (sim all: steps 46.2 to 48.3 mV, ranges 188 and 144 mV). switch_drop bench and its own row (largest ON drop 0.053 mV at codes 000, 011 and 100).
   * - R5
     - The current was budgeted at the trip and is judged at 1.8 V, where DIBL raises the leakers.
     - Breaks supply_current with short leakers.
     - The budget is set at 1.8 V. MP1's current rises 1.6 times from the trip to 1.8 V against the plan's 1.5, and MN1's about 7 times, but the total stays at 6.3 nA.
     - current bench at codes 000 and 100, just above the trigger and at 1.8 V (sim all: 2.8 and 3.0 nA above the trigger, 6.3 and 5.9 nA at 1.8 V). Leaker ratios open (``budget.leaker_dibl``).
   * - R6
     - A single first-order lag in the model misses a lag that grows with the code.
     - Breaks model_trigger.
     - The model's lag is to scale with the number of stack devices, fitted from stage A at codes 0 and 7.
     - Open with the model (``model``, ``rail_monitor:spec:model_trigger``).
   * - R7
     - The measurement windows named the wrong edge, and crossings near a 0 V rail compared millivolt signals.
     - Can pass or fail function and ripple_glitch wrongly.
     - Trigger and reassert are named apart. The low window ends at the last upward 0.1 V crossing before the trigger, and crossings count only at a rail of 0.25 V or more.
     - tests/test_waveforms.py: ``test_clean_edge``, ``test_bump_before_edge``, ``test_rail_falling_to_zero_with_offset``.
   * - R8
     - A small MH (0.2 x MN2) gives about 7 mV of hysteresis.
     - Sizing trap.
     - MH = 1.15 x MN2, so k = 2.15, giving 29.3 mV at DC at tt and 26.7 to 35.8 mV over the corners at 0 and 70 C (block, n_detector, each corner).
     - hysteresis row at every corner (sim all: ff_hot 50.5 mV met, tt 115 mV and ss_cold 241 mV open from ramp lag, see the design notes).
   * - S1
     - An output that sits partly released below the trigger (0.30 V at a 0.65 V rail, half rail crossed at 0.80 V) passed function, ripple_edges and ripple_glitch.
     - Passes a reset output that is 200 mV over the 100 mV glitch limit for 150 mV of rail.
     - function and glitches also fail when ``rst_n`` is above 0.1 V as the rail passes 0.25 V, or when its final rise from 0.1 V to half rail spans more than 5 mV of the underlying ramp.
     - ``test_partly_released_output``, ``test_final_rise_span``, ``test_high_at_gate_is_one_glitch``; ramp and ripple benches at every corner (sim all: met).
