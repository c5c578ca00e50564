Design notes
============

These notes keep each design failure met while sizing and drawing the rail monitor, with its cause and fix, and the failures that are still open. "Sim all" names the run ``signoff sim signoff/rail_monitor.toml ramp lag ripple current trim tempco switch_drop`` on the schematic with estimated loads (every corner, with the mismatch samples of the rows), made before the drawn leaves dropped those loads. "Extracted" names ``signoff sim`` of one bench at one corner on the core extracted from its layout, and "sign-off" the whole ``signoff run``. "Block" names ``scripts/block_sim.py`` on a deck of benches/blocks/ at the corner given (``make blocks`` runs them at tt and 27 C). "Crossings" names ``make crossings`` (doc/crossings.rst). Device figures come from ``make tables`` (doc/tables/). Every figure below is from the schematic unless it says that it comes from the extracted core.

Sizing
------

The kit's standard and high-Vt devices leak femtoamps at V_GS = 0 (doc/tables/tt_27.txt: pfet_01v8 at L = 1 um leaks 1e-15 A a square). Only pfet_01v8_lvt leaks usefully, about 1.2e-11 A a square at L = 1 um and 27 C, and nfet_01v8_lvt leaks about 1 pA for each um of width at L = 0.15 um. So every PMOS leaker, stack unit, MP2 and trim switch is pfet_01v8_lvt, and MN1 is nfet_01v8_lvt.

Stage A is built from one finger, 2.9 x 0.5 um, so the units, the fixed segment and MP1 track over corners. A unit is 15 fingers (22 um2) and MP1 is 15. The first circuit used 2.9 x 0.7 um fingers (23 a unit, 28 in MP1). L = 0.5 um leaks about twice as much for each um2, so I_A doubled while the wells, which are mostly finger pitch and enclosure, shrank only about 30%. Stage B's V_B does not move with the rail, so each trigger step is one unit plus the residual drops of the switches: 47.5 to 49.5 mV at tt, with ranges of 193 and 148 mV (extracted, trim at tt). The largest step sits 0.5 mV inside the 50 mV row. The fixed segment is 8 fingers, which puts code 100 at 0.806 V at tt.

Stage B mirrors the leakage of MN1 (nfet_01v8_lvt, 110 fingers of 10/0.5 um, 550 um2, gate, source and body at vss) onto ``vb`` through a pfet_01v8_lvt mirror of 2/8 um devices, with MPo built from five copies of MPr (K = 5). K times I_L is 2.95 nA at tt and 200 pA at ss and 0 C (block, n_detector_release). A cascode (lvt, 20/0.5 um) holds MN1's drain at 108 to 168 mV at the release of code 000 over the corners, biased by a copy of MPr into one standard 2/0.5 um diode (block, n_detector_release). The first leg, an lvt leaker over two lvt diodes held by a MIM capacitor, fell with a fast rail (third revision, below). MN1's current rises only 2% from a 0.8 V to a 1.8 V rail. MN2 and MH are 12/0.5 um standard devices and MN3 is an lvt 36/2 um diode, which sets V_B at 0.537 V at tt, 0.481 V at ss and 0 C and 0.624 V at ff and 70 C (block, n_detector). V_B moves less than 2 mV for each volt of rail. MH equals MN2, so k = 2 and the DC hysteresis is 24.5 mV at tt and 22.1 to 28.5 mV over tt, ss and ff at 0, 27 and 70 C, sf and fs at 27 C (block, n_detector).

The start-up holder watches the mirror itself. A copy of MPr drains into six of MN1's fingers (``ready``), and an inverter on ``ready`` drives ``hold``, which sits on a 10 x 10 um MIM capacitor to the rail. While ``hold`` is high it holds ``vc`` low, lifts the cascode bias and pulls the mirror gate down, so the mirror reaches its operating point before the rail does. Nothing of the holder sits on ``vb``, which carries 24.3 fF at tt with MPo's drains counted (block, n_detector_release, AC estimate).

The hysteresis switch is an lvt 1/0.5 um device, so MH joins while ``vc`` is still half way up.

Stage C is unchanged. Its switching level is the rail less 0.33 to 0.38 V, and it follows B within 1 mV on both edges at tt, ss_cold and ff_hot (block, n_detector).

Two current mirrors driven by MIM capacitors compensate stage A's lag. The stack's n-wells hang from its nodes to the substrate, so on a rising rail their charging current runs through the devices above them and raises the drop, and on a falling rail it runs down into ``va``. On a rising rail a 0.2 pF MIM to vss draws S·C from the rail through a standard PMOS diode, and a copy of that diode puts the same current into ``va`` through a limiter of 6 of MP1's fingers at V_GS = 0, so ``va`` can never ride up with a fast rail before the stack conducts. On a falling rail a 0.70 pF MIM from the rail pulls its plate ``f`` 0.2 to 0.3 V below vss through a standard NMOS with its gate at vss, a copy of that NMOS takes its share straight out of ``va``, and a 0.42/3.5 um copy takes a share out of the mirror's gate in stage B. The copy on ``va`` carries 0.39 to 0.45 of the MIM's current and the gate drag 0.20 to 0.24, not the W/L share of about a twentieth, because a standard NMOS at L = 3.5 um leaks about four times more a square than at 1 um (device currents by hand at ss and sf, 0 C on 1 V/ms, and fs, 27 C on 0.1 V/ms, on the 0.62 pF draft of the fifth revision). On a rising rail the MIM's current leaves ``f`` through an lvt 4/0.5 um diode, so ``f`` sits at about 0.26 V after a 1 V/ms rise and settles near vss during a hold, and the copies start early in a fall. On a falling rail that diode, at V_GS = 0, leaks part of the MIM's current past the copies, about a quarter at sf, 27 C on 0.1 V/ms and about 1% at ss, 0 C on 1 V/ms. Every copy is off at DC. The first circuit used a direct 2.0 pF MIM from ``va`` to the rail (third revision), and the third revision's falling copy ran through a limiter of 30 fingers beside a falling-rail pull-down, both gone in the fourth revision.

The buffer is ratioed for a 0.25 V rail. The second inverter's lvt PMOS is 0.42/4 um against an lvt NMOS of 2/0.5 um, and the first inverter's lvt PMOS is 0.42/2 um. ``rst_n`` stays at 5 mV or less at a 0.25 V rail in every skew at 0, 27 and 70 C, and rises to 90% of a 0.7 V rail within 1.05 us (block, output_buffer).

The supply current row is judged at tt and 27 C only, where the monitor draws 14.7 nA at most (sign-off, current at codes 000 and 100), against 8.5 nA before stage A's fingers went to L = 0.5 um. In the first circuit stage A drew 4.0 nA at code 000, B 4.0 nA and C 0.5 nA at a 1.8 V rail (block), and stage A's share has about doubled since (not run again by block). Every leaker is an lvt device whose leakage rises about 85 times from tt 27 C to ff 70 C, so the chip's budget must allow for the hot, fast corner.

Layout and extraction
---------------------

layout/draw_core.py draws the core from the device sizes of cells/ in 90 x 142 um (12,774 um2), down from 133 x 144 um (19,125 um2) before the fourth revision took out the falling limiter and the falling-rail pull-down. DRC, LVS and the planted fault pass (core). The table gives the wiring capacitance that Magic extracts (the netlist of the sign-off run) next to the estimates that the undrawn leaves once carried. The extracted figures hold wiring and the wells by area only (about 0.12 fF/um2, with no sidewall), and the devices' own junctions and gates come on top.

.. list-table::
   :header-rows: 1

   * - Net
     - To vss (fF)
     - To vrail (fF)
     - To other nets (fF)
     - Estimate (fF)
   * - ``va``
     - 50.8
     - 6.8
     - 13.0
     - 40 to vss
   * - ``vb``
     - 4.5
     - 1.8
     - 6.9
     - 2 to vrail, about 24 with its devices
   * - ``vc``
     - 9.9
     - 5.8
     - 10.0
     - 10 to vss
   * - stack nodes g1 to g4c
     - 21 to 29
     - 0 to 23
     - 25 to 47
     - 33 to 45 to vss
   * - ``g4``, ``nf``
     - 14.2, 5.4
     - 2.3, 2.1
     - 32.6, 12.2
     - 28, 7 to vss
   * - mirror gate ``g``
     - 11.7
     - 37.0
     - 21.9
     - none

- The stack nodes carry about 20 to 30 fF of well to vss each with the 0.5 um fingers, against 31 to 44 fF with the first 0.7 um fingers. The wells are mostly finger pitch and enclosure, so they shrank less than the gate area.
- Each stack node couples 25 to 47 fF to its neighbours. Those nodes move together with the rail, so the coupling moves little charge.
- ``va`` carries more than the estimate to vss because MP1's well is ``va`` and its bus runs across the stack. The table is Magic's C elements only. ``make va_load`` gives ``va``'s whole small-signal load just below the trip by contributor (below).
- The mirror gate carries about 34 fF to vss and to nodes that do not follow the rail, the charge that the gate drag removes on a falling rail.
- The kit has no n-well to substrate device that Magic extracts (parasitic_diode_ps2nw has no extraction rule), so no well junction on a switching node could come back as a drawn diode. The wells stay as Magic's area capacitance.

Failures met on the extracted core:

- **The lag rows missed after extraction.** With the first drawing ``vb`` carried 55 fF of wiring and the lag of each edge reached 9 to 12 mV at tt and ss_cold (extracted). Removing the extracted capacitors net by net showed ``va``, ``vb`` and the mirror gate as the largest parts. ``vb`` is now a single stub down the mirror's drains (13.5 fF), ``va`` runs from MP1 to MN2 and MH in metal 3, and the ramp MIM went from 1.6 to 2.0 pF. The lag is now 7.2 and 8.4 mV at tt, 0 and 9.5 mV at ss_cold and 4.8 and 5.4 mV at ff_hot (extracted).
- **pull floated up with the rail.** The falling-rail pull-down's gate was held only by a 1/1 um lvt leaker, tens of femtoamps at ss and 0 C, and its extracted coupling to the rail and to ``held`` lifted it to 0.47 V at a 1.3 V rail on a 0.1 V/ms ramp. The pull-down then sank ``va``, and the ripple bench at ss_cold reasserted at a 1.37 V rising rail. The leaker is now 13/0.5 um, and the pull bus sits beside vss.
- **rst_n chattered on the slow ramp at ff_hot.** At the trip ``vc`` stopped half way up for 0.3 ms, with the finisher and MP6 both on and the standard-Vt hysteresis switch only half on, so ``rst_n`` crossed half the rail three times and the slow ramp's hysteresis read -0.19 mV. Any small change of the extracted capacitance moved it, which marks a loop gain near one at the trip. The lvt hysteresis switch closes the loop while ``vc`` is still low, and the chatter is gone at every corner (extracted, lag bench).
- **Columns shorted across a channel.** Columns of the bands above and below a channel shared x, which shorted the mirror gate, ``hold`` and ``ready`` in the first drawing. Each channel now orders its buses by band, and the script refuses a placement where two nets' columns meet.
- **Dummies stayed in the netlist.** A dummy with its gate on the row's gate net was kept by LVS. Every dummy now ties its gate to the diffusion on both sides.
- **Latch-up distance rules** (LU.2, LU.3) failed in the long rows. Taps now sit at both ends of every PMOS row and in the middle of the leaker's rows.
- **An mcon stacked under a via1** passed DRC but was not connected by Magic, which left the guard ring floating. The two are now offset.
- **va shorted to vss in LVS.** A met2 riser above MP1's ``va`` column crossed the vss track where it turned to its own column. The via2 now stacks straight on the column's top via1.
- **The switch drop bench gave no value on the extracted core.** It probed the switch nodes by their schematic paths (``xa.g1``), which the flat extracted netlist names ``xa_g1``, so every drop was an unknown vector in the first whole sign-off run. The bench now probes the extracted names, since every row of that configuration is judged on the drawn core.

Model
-----

model/rail_monitor.va is a behavioural model with the transistor top's ports. Stage A is one node ``va``: the stack carries I_A exp((vrail - va - D) / s) against MP1's I_A, with D and s built from a fixed part and one part for each trim pin, and ``va`` carries a capacitance to vss (the stack's well charge) and its wiring to the rail. The ramp compensation is two limited currents that follow the rail's slope S, taken by ``ddt`` on a node of its own. On a rising rail C_r·S goes into ``va``, levelled off by tanh at k_r·I_A, and on a falling rail C_f·|S| comes out, levelled off at k_f·I_A. Each limit carries MP1's DIBL at the limiter's own V_DS and the usual forward factor, so the injection stops as ``va`` reaches the rail and the drag as it reaches vss. Stage B is the node ``vb``, pulled up by the mirror and down by MN2 and MN3 as I exp((va - V_B) / a), with MH's share added through a tanh of ``vc``, so the hysteresis is held by positive feedback and no event is used. A mirror gate node with capacitance to vss gives MPo's extra current on a rising rail. Stage C is the node ``vc`` and the buffer is a tanh of ``vc``. Every current is an exponential that levels off ten e-folds above its threshold, as a device leaving weak inversion does, and every lag comes from ``ddt`` on these nodes.

The model bench (``scripts/model_bench.py``, bench ``model``) fits it at each corner from block runs of the extracted core, with ``va`` and ``vb`` brought out as ports of a copy of the netlist, at 0 C and 70 C:

- stage C alone: ``vc`` against ``vb`` at a 0.8 V rail gives C's switching level;
- stage B alone: the current into ``vb``, held at C's switching level, against ``va`` at rails of 0.7, 0.85 and 1.0 V gives V_B (where MN2 and MN3 sink exactly MPo's current), its slope a, K I_L and the MH ratio (with ``vc`` high);
- stage A alone: the current into ``va``, held at V_B, against the rail at codes 000, 001, 010, 100 and 111 gives D, s and I_A for each code, and MP1's DIBL from ``va`` 0.1 V either side;
- node capacitances: ``vb`` and ``vc`` by an ac run, and ``va``'s wiring to the rail from the netlist;
- the compensation from the netlist: each MIM by an ac run with its plate's wiring, times the share of its current that the mirror's copy carries (the W/L of the copy over that of every device at the mirror's V_GS), and k_r and k_f as the limiters' fingers over MP1's;
- ramps on the corner's slope: A alone at the five codes with B held off, and B and C alone with ``va`` following the rail at each code's drop. scipy fits the capacitance of ``va`` (with the compensation in place, so it holds only the wells and ``va``'s load) and of ``vb`` (and the mirror gate's, when ``vb``'s measured capacitance does not give B's lag) by integrating the model's equations for one stage.

Each parameter is written as a value at 0 C plus a slope in temperature. Stage A's drop and slope, the wells' charge left after the compensation, B's threshold shift at the trip and the mirror's ramp current are fitted for each of the eight codes (parameters ``_000`` to ``_111``), because at ff_hot, fs and sf none of them is the sum of a part for each trim pin. C's switching level and B's threshold follow the rail as a parabola through three rails, B's threshold falls while ``vb`` stands above C's level, and ``va`` carries its own measured capacitance with its couplings to ``vb`` and ``vc``. The bench ramps the model and the transistors (the extracted core less the taps' junction) at codes 000 to 111, at 0 C and 70 C, on the corner's ramp and prints the error of each and the worst (``model.error_v``). It never uses the whole monitor's trigger in a fit.

The compensation's figures come from the extracted core. The rising limiter gives k_r = 6/15 = 0.4, and the falling copy, drawn straight on ``va``, is taken as unlimited. The rising copy carries all of its diode's current, and the falling copy shares the MIM's current with the clamp at vss and the gate drag, so it carries 1/(2 + 0.12) = 0.47 of it by W/L. By hand it carries 0.39 to 0.45, and the lvt diode on ``f`` leaks a share past it at 27 C (Sizing). The model's falling term sets only its reassert, and model_trigger compares rising triggers, so the difference is not judged. A part that is not drawn gives a zero term.

The worst errors after the fifth revision (model bench of the clean-clone sign-off, extracted core less the taps' junction):

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst error (mV)
     - At
   * - tt
     - 0.8
     - 101, 0 C
   * - ss_cold
     - 0.7
     - 101, 0 C
   * - ff_hot
     - 2.5
     - 101, 0 C
   * - sf
     - 1.6
     - 111, 0 C
   * - fs
     - 1.2
     - 110, 0 C

Before the code-by-code fit the model was 4.6 mV off at tt, 2.9 at ss_cold, 12.0 at ff_hot, 15.1 at sf and 12.0 at fs (third revision's netlist), because stage B's lag at 0 C (28 to 40 mV at ff_hot and fs) and stage A's limited compensation at sf did not add up by trim pin. On the netlist without the taps' junction, before the code-by-code fit, it was 4.4, 3.0, 12.0, 14.8 and 12.0 mV. Every block deck now holds one copy of the core and each ramp stops just past the level that it records, so the five corners took 3 min 22 s at ``-j 5`` (23 core-minutes) on the fourth revision. In the clean-clone sign-off of the fifth revision, with every bench sharing the cores, each corner took 11 to 12 minutes (57 core-minutes for the five), and the fourth revision's sign-off on the same machine that day took as long.

The code-by-code model gives no trigger at 176 of the 3,000 points of ``make sweeps`` (doc/model_sweeps.rst, model figures, fitted in the fifth revision's clean-clone sign-off). None of them releases within the sweep's ramp: 159 are on 10 V/ms, and 17 on 1 V/ms at ss_cold, sf and fs, where the transistors' own triggers at code 100 and 0 C reach 0.88 to 1.22 V (crossings). The fourth revision's fit also had 16 runs that stopped with ngspice's time step too small, and this one has none. Neither is traced yet, and the open list carries it.

Failures met while building the model (model bench by hand, with the header and netlist of the sign-off run):

- **Stage B's lag could not be one capacitance on ``vb``.** At ff and 0 C on 1 V/ms the transistors lag 40 mV (code 000) to 67 mV (code 111) in stage B alone. A ``vb`` large enough for that cannot follow the rail before the trip, so the model released at a 0.53 to 0.56 V rail (error up to 0.40 V). The transistors' mirror carries more current on the ramp (V_SG 0.209 V against 0.199 V at DC at code 000), so the model's mirror gate got capacitance to vss. ``vb`` keeps the capacitance of its ac run (42 fF at tt), and the gate takes the rest.
- **A lag fitted at codes 0 and 7 and spread by unit count missed the middle codes.** The lag does not grow with the code: at tt and 0 C it is 11, 24 and 11 mV at codes 000, 011 and 111 (extracted, whole monitor, against a ramp 1000 times slower), because stage A's lead from the MIM grows with the stack and stage B's lag with the rail. The error reached -8.9 mV at code 011 at tt and -9.0 mV at ff_hot. Ramps at codes 001, 010 and 100 as well, with a part for each trim pin, brought the worst error to 4.9 mV at tt, 5.8 mV at ss_cold and 2.6 mV at ff_hot (sign-off, model_trigger).
- **The fit stopped at sf with "va never reaches V_B on the model's ramp".** The capacitance search tried 20 pF first, and at sf and 0 C on 0.1 V/ms that is 2 nA of S·C against an I_A of 11 pA, so ``va`` never reached V_B before the ramp's end and the integration raised. The search now grows from 0.1 pF and counts a crossing past the end as a lag at the end.
- **The stack's drop from an exponential fit came out 8 mV high at code 111.** Nine devices in series are not one exponential over a wide window. D is now where the stack's current equals MP1's, and s the logarithmic slope there.
- **The model's DC balance sat 2 to 4 mV above D at code 000.** Its stack current carries the factor 1 - exp(-x / V_T), which is 0.90 at 70 C for a 67 mV drop. The model's D is taken below the measured balance by s ln of that factor.
- **ngspice stopped with a time step too small at a 1.76 V rail.** MP6's exponential reached 1e20 times its threshold current. The exponentials leveled off at e^10 after that, and now at about e^6, because at e^10 the trip's edges were so steep that ngspice's step fell below its time resolution on the 0.001 and 0.01 V/ms sweeps.
- **The model's mirror gate was singular in a sweep.** Where the fitted gate capacitance is zero (ss_cold at 70 C), ngspice stopped at a 1.04 V rail on 0.001 V/ms (make sweeps). The gate keeps 1 fF at least, as the fits' own integration does.
- **The first stage C current was MP6 against a finisher fully on.** With ``vb`` at the rail the finisher drew 1.2 uA from ``vc``'s source, and the stage B integration ran for minutes. C's current is now MP6's at its switching level (3 nA at tt and 0 C).

Failures met and fixed
----------------------

First circuit:

- **The first stack was too weak.** Wide L = 1 um devices leak only about 2.7 pA a square, so I_A was 235 pA and the unit drop 52 to 58 mV. Narrow 2.9 x 0.7 um fingers leak about 4.5 times more for each um2 of gate.
- **nf hid most of the leakage.** The kit's models bin on the total width, so a 28-finger device written with nf simulates as one wide device with a fifth of the leakage. The fingers are written as separate devices with ``m`` and ``mult`` on the kit device, so each keeps the mismatch of its whole gate area.
- **gmin distorted the cold corners.** ngspice's default gmin of 1 pS across every junction adds a picoamp a volt, which raised MP1's current by about 15 pA at ss and 0 C (40%) and ΔV_A by 58 mV. Every simulation now runs with ``gmin=1e-15``, set in the sign-off configuration and in ``scripts/block_sim.py``.
- **The DC hysteresis collapsed in a closed-loop DC sweep.** ngspice solves onto the low branch at the jump. The block bench takes the two thresholds from open-loop copies with the switch held off and on.
- **The finisher set most of the V_B mismatch.** A minimum-size finisher (0.42/0.15 um) gave 6.6 mV of V_B sigma. At 0.42/2 um, with MP6 at 0.84/2 um, it is 3.5 mV.
- **The supply current rang.** With trapezoidal integration the probe current swung from -0.4 to +2 nA around a 0.85 nA mean on the rising ramp. Every bench runs with ``method=gear``.
- **The ramp set the hysteresis.** The first stage B had MN1 in its own p-well with its body at ``vb``, and MN1 leaked only about 2 pA for each fF of that p-well at tt, 35 times less at ss and 0 C. ``vb`` lagged about 39 mV an edge at tt, so the row read 115 mV at tt and 241 mV at ss_cold. Three attempts on MN1 (L = 0.35 um, wider fingers, W = 160 um) left it at 107 to 220 mV for B and C alone. The fix is the mirrored leaker above. The ramp hysteresis is now 31.4 to 37.1 mV at the three corners and each edge lags its DC level by 6 mV or less (sim all, ramp and lag), and 34.1 to 42.6 mV with lags of 9.5 mV or less on the extracted core (sign-off).

Mirrored stage B:

- **False release at a 0.54 V rail at ss, 0 C on 1 V/ms.** The first holder released on ``va``, and ``hold`` and ``vb`` lagged the rail on capacitance to vss. ``hold`` now sits on a MIM capacitor to the rail, and while it is high it lifts the cascode bias and pulls the mirror gate down.
- **MN1 starved at sf.** The mirror at 1/16 um needed 0.52 V of V_SG, which left the cascode 7 mV and MN1 69 mV at the release of code 000. MPr is now 2/8 um, and MN1 keeps 120 mV there (block, n_detector_release).
- **V_B was 0.58 V at 3 nA.** MN3 is now an lvt 36/2 um diode, which gives 0.537 V and a lower released ``vb`` for the finisher.
- **Stage B drew over 4 nA at 1.8 V.** MPo's output conductance at L = 8 um and the holder's leaker added to K times I_L. The ready leaker went from 12 to 6 fingers.
- **vc rose to 0.28 V at a 0.3 V rail at ss and 0 C on 0.1 V/ms.** The capacitor on ``va`` lifts ``va`` with the rail there, MN2 pulls ``vb`` down while the mirror is still off, and the holder's standard 0.42/1 um NMOS at a 0.27 V gate lost to MP6. The ripple bench gave 3 edges and a glitch at ss_cold (sim all). The holder's device on ``vc`` is now an lvt 2/0.5 um NMOS, and the ripple bench gives one edge and no glitch at every corner, and at sf and fs (sim all, block runs of the ripple deck).

Stage A and the buffer:

- **Stage A lagged 8 mV an edge at ss_cold.** Each unit's n-well (about 31 fF) hangs from its node to the substrate and charges through the devices above it. The 1.6 pF capacitor from ``va`` to the rail brings the whole monitor's lag at ss_cold to 2.0 mV rising and 5.9 mV falling (sim all, lag), against 15.0 and 16.4 mV without it and 9.5 and 11.2 mV with 0.8 pF (lag deck by hand at ss and 0 C).
- **va stayed up on a fast falling rail.** At ss and 0 C on 1 V/ms the stack's own well charge drains into ``va``, 0.12 V above its DC level at a 0.5 V rail with the capacitor alone. Doubling MP1 cost 7.9 nA at tt, and a pull-down sensed by an lvt device was on at DC (575 nA at tt). The pull-down sensed by a standard PMOS leaves ``va`` 0.02 V above its DC level there and changes no trip at the CI corners (block, stack_detector).
- **rst_n sat at 0.17 V at a 0.25 V rail at fs.** At fs the lvt PMOS at V_SG = 0 leaks about as much as the lvt NMOS carries at V_GS = 0.25 V for equal squares (160 against 152 pA). The buffer is now ratioed as above. A standard PMOS held ``rst_n`` low but took 21 us to reach half rail at sf and 0 C.
- **Kit diode areas are scaled.** Under the kit's scale option a diode's area is given in scaled units, so ``area=400`` is not 400 um2. This ended the simulated attempt at a junction diode for the temperature stretch row.

Failures of the first drawn core
--------------------------------

- **Early release on slow PMOS with a fast ramp (first stage A).** Where the capacitor's current S·C reaches the stack's current, it holds ``va`` up with the rail before the stack conducts, and B trips near V_B whatever the code. At sf and 27 C on 0.1 V/ms stage A carries about 130 pA against 160 pA of S·C, and the monitor releases 60 mV before its DC trigger, so its ramp hysteresis is negative. At ss on 1 V/ms the codes span only 0.62 to 0.67 V at 27 C. Without the capacitor the same cases lag instead (40 and 47 mV at sf, 112 and 179 mV at ss and 27 C on 1 V/ms, lag deck by hand). See doc/crossings.rst. Three recorded attempts fed the capacitor into ``va`` through a current limiter, a V_GS = 0 leaker of MP1's fingers, so that it can push at most a fixed share of I_A at every corner (lag bench at ss_cold, crossings at sf and ss on 1 V/ms):

  - A 4-finger limiter removed the early release (sf at 0.836 V) but left 10.5 mV of falling lag at ss_cold.
  - Limiters of 12, 16 and 20 fingers gave 8.2 to 8.6 mV of falling lag at ss_cold and a trimmable trigger at sf and on the ss 1 V/ms ramp, but the limiter's own plate rode 0.56 V above ``va`` on a fast falling rail, so ``va`` sat at 0.55 V as the rail passed 0.5 V at ss and 0 C on 1 V/ms (0.33 V with the direct capacitor).
  - A 20 or 24-finger limiter with a 1/0.5 um lvt clamp from its plate to ground brought that to 0.20 V and the sf hysteresis to 35 to 42 mV, but the clamp's leakage loads ``va`` at DC, the largest trim step rose to 49.7 mV at tt and the falling lag at ss_cold to 9.4 to 9.9 mV. A 0.42/1 um clamp kept the steps at 48.1 mV but lost the falling-rail drag again (0.33 V), and the sf trigger was still 16 to 25 mV early.

  Each limiter left a CI row within 0.6 mV of its limit, so the direct capacitor was kept until the third revision replaced it (below).
- **No reassert at ss and 0 C on 1 V/ms** (first drawn core, crossings). ``va`` was still 0.43 V as the falling rail passed 0.5 V (0.28 V on the slow ramp), and the bias leg's picoamps could not follow a 1 V/ms rail. The third revision's falling mirror and new bias leg did not close it at ss and sf, and the fourth revision's falling copy without a limiter did (below).
- **Late release on a fast falling rail at ff and 0 C** (first drawn core, crossings, 1 V/ms). The mirror's V_SG sagged to about 0.13 V against about 0.2 V at DC on the falling ramp, so stage B released only at a 0.5 V rail (hysteresis 358 mV). The gate drag of the third revision fixed it: ff at 0 C on 1 V/ms now reasserts at 0.721 V with 68.2 mV of hysteresis (grid).
- **The lag rows kept little margin** on the first drawn core (9.5 mV falling at ss_cold). With the third revision the worst lag over the five corners is 9.1 mV, rising at fs (sign-off).

Third revision: every ramp, temperature and process
----------------------------------------------------

The drawn core met every row at tt, ss_cold and ff_hot, but only because CI paired slow devices with the slow ramp and fast devices with the fast one. The grid bench (``grid_function`` and ``grid_early``, code 100 at 0, 27 and 70 C on 0.01, 0.1 and 1 V/ms at every corner) and sf and fs as CI corners showed where it broke. "Grid" below names ``signoff sim signoff/rail_monitor.toml grid`` at the corner and point given, on the extracted core, and "lag" the lag bench at the five corners on the extracted core.

- **The capacitor on va outran stage A's leaker.** With the direct 2.0 pF MIM from ``va`` to the rail, ``va`` rode up with the rail before the stack conducted wherever S·C exceeded I_A. sf at 27 C on 0.1 V/ms released 91 mV early (hysteresis -54.7 mV), and tt at 0 C on 1 V/ms released at a 0.369 V rail (grid). The capacitor did not compensate the wells in a steady way at all. While ``va`` follows the rail, the MIM carries only C·S times the drop's small rise with the rail, and most of its effect was the tail of that early ride, which decays over S·C·N·n·V_T/I_A of rail. That tail matched the wells at ss_cold by chance. Fix: 2.9 x 0.5 um fingers (15 a unit, 8 in the fixed segment, 15 in MP1), which double I_A for the same wells, and two current mirrors driven by MIMs in place of the direct capacitor. On a rising rail a 0.4 pF MIM to vss draws S·C through a standard PMOS diode from the rail, and a copy of that diode puts the same current into ``va`` through a limiter of 6 of MP1's fingers at V_GS = 0. On a falling rail a 0.65 pF MIM from the rail pulls its plate ``f`` about 0.3 V below vss, and a standard NMOS with its gate at vss copies about half of that current out of ``va`` through a limiter of 30 fingers. Both mirrors are off at DC, so the trim and the DC trigger do not see them. The lags at the five corners are 3.5 to 9.1 mV rising and 3.4 to 8.6 mV falling (lag), and no release on the grid comes more than 2 mV early.
- **The schematic hid the wells.** On the schematic the direct 0.3 pF capacitor gave sf 5.0 and 5.9 mV of lag, and the same netlist extracted gave 32.9 and 37.4 mV (lag at sf). The kit's PMOS model has no n-well to substrate junction, so only the extracted core shows the well charge, and even the extracted wells with their own coupling added to the schematic by hand gave 13.4 and 14.9 mV. Every size of the compensation was set on the extracted core.
- **A limiter alone dragged the falling edge.** The capacitor fed through one V_GS = 0 limiter (4 or 8 of MP1's fingers, with or without a lvt clamp from its plate to vss) kept ``va`` from riding up (sf trigger within 2 to 16 mV of DC), but its plate rode at the rail, so it still pushed current into ``va`` on the falling rail: 40.4, 25.2 and 17.9 mV of falling lag at sf for the three versions (lag). The separate falling mirror fixed it.
- **The compensation first overshot at sf.** With 0.7 and 0.8 pF and limiters of 8 fingers both edges led at sf by 8.7 and 9.1 mV, so the ramp hysteresis fell to 10.6 mV against 20 mV (lag and core_hysteresis at sf). At sf the rising current is set by the limiter, not by the capacitor: 0.55 pF gave the same -9.1 mV. The rising limiter went to 6 fingers (+1.9 mV), and the rising MIM to 0.4 pF, since 0.55 pF led by 12.1 mV at sf, 70 C on 1 V/ms (grid).
- **va stayed above a fast falling rail at slow PMOS.** At sf and 0 C on 0.1 V/ms the stack's own well charge flows down into ``va`` faster than MP1 and an 8-finger falling limiter can sink it, and ``va`` stayed 0.2 V above the rail until the rail had gone, so the monitor never reasserted (grid). Three attempts did not help: falling limiters of 15 and 20 fingers, an lvt NMOS from ``va`` to the rail (4/0.5 and 10/0.15 um) that conducts once ``va`` passes the rail (``va`` still sat 0.1 V above it), and a stronger pull-down on the falling-rail detector (it never fired, because its sense PMOS drains ``held`` into the reset leaker at sf). A falling limiter of 30 fingers, twice MP1, sinks the charge, and sf at 0 C on 0.1 V/ms and at 27 C on 1 V/ms now reassert (grid). The rising side keeps its 6 fingers, so the ripple bench still gives one edge at every corner.
- **The mirror's gate could not follow a fast falling rail.** At tt and 0 C on 1 V/ms the gate carries about 70 fF to vss and to nodes that do not follow the rail, against I_L of tens of picoamps, so it stayed near the rail, MPr's V_SG fell to 0.12 V, K·I_L collapsed, ``vb`` never rose and the monitor never reasserted (grid, with the mirror gate probed). The falling mirror's plate ``f`` is brought into stage B, and a 0.42/4 um standard NMOS with its gate at vss copies about a twentieth of the falling-rail current out of the gate. It is off at DC and on a rising rail. tt, fs and ff at 0 C on 1 V/ms now reassert, and the falling lag at fs fell from 13.7 to 7.6 mV (lag).
- **The cascode bias followed a fast falling rail.** Its lvt leaker at V_GS = 0 carried about 0.5 pA at tt and 0 C against about 17 fF to the rail, so the bias fell with the rail and MN1's drain discharged into MN1. A copy of MPr into one standard 2/0.5 um diode now carries the bias current. It holds MN1's drain at 146 mV at tt, 108 mV at sf, 128 mV at ss and 0 C and 168 mV at ff and 70 C at code 000's release (block, n_detector_release). A 4/0.5 um or wider diode leaves MN1 under 4·V_T at sf. The fs falling lag fell from 20.5 to 13.2 mV with it (lag).
- **hold lost to MP6 on the extracted core.** ``hold`` reached only 0.275 V at a 0.35 V rail at tt, 0 C on 1 V/ms, because its wiring to vss and to the mirror gate divided its MIM's coupling to the rail, and MHold then let ``vc`` rise while the mirror gate was still settling (a false release at 0.38 to 0.40 V). ``hold`` is now the outer bus of the core channel, drawn short, and its MIM went from 7 x 7 to 10 x 10 um, which gives 0.307 V at that point and 0.310 V at ss, 0 C on 0.1 V/ms (by-hand deck on the extracted core).
- **Stage B's lag at fs.** Sizing stage B alone at fs moved the falling lag from 13.5 mV by at most 1.6 mV for each change: MP6 at 0.42/2, 0.42/1 and 0.42/4 um, the finisher at 0.42/1 um, MH's switch at 0.42/0.5 um or of standard Vt, MN2 and MH at 6/1 um (lag at fs). 150 fingers of MN1 with a 0.42/2 um MP6 reached 10.5 mV at 2 nA more current. None was kept, since the gate drag above brought fs to 9.1 and 7.6 mV.

Fourth revision: the netlist that signs off
-------------------------------------------

Magic gives the diffusion of a net that touches no device terminal to one terminal on that net, whatever well that terminal sits in. It sums a net's p+ diffusion onto one PMOS terminal, and the drawn core's p-taps on vss (136.3 um2 and 677.9 um of edge in the third revision's GDS, every one outside the n-wells) became the source area of a PMOS dummy in ``va``'s n-well (``as`` = 149.5 um2, ``ps`` = 760.9 um). ngspice then simulated about 200 fF of p+ to n-well junction from ``va`` to vss, the largest single load on ``va``. The silicon has no such junction, because the taps sit in the substrate.

Every row, in both configurations, is now judged on Magic's netlist less exactly the taps' area and perimeter. ``make netlist`` draws the core, takes Magic's own netlist from a build-only configuration (layout/detector_core.toml, with no ``extracted`` key), and ``scripts/substrate_taps.py`` measures the p-tap outside every n-well in the GDS (tap under p+ implant, the cut edges that gdstk draws into a ring not counted), takes that area and perimeter off the one PMOS terminal on vss that holds them, and checks that nothing else changed. signoff/detector_core.toml and signoff/rail_monitor.toml name the result as the core's ``extracted`` netlist. The script fails where no PMOS terminal on vss holds the taps, where more than one could, where the holder has less perimeter than the taps, and on a missing or garbled GDS or netlist. The circuit faults rebuild the netlist, and the layout fault only redraws, since LVS runs Magic on the broken drawing.

The review's probe on the third revision's netlist with the taps' share removed (lag bench by hand, code 100):

.. list-table::
   :header-rows: 1

   * - Pairing
     - As signed off
     - Without the taps' junction
     - Also without the 0.4 pF rising MIM
   * - tt, 27 C, 0.1 V/ms
     - 37.1 mV, lags 5.4 / 3.9
     - 36.1 mV, 4.9 / 3.5
     - 37.6 mV, 6.4 / 3.5
   * - sf, 27 C, 0.1 V/ms
     - 40.9 mV, 3.9 / 8.6
     - 8.7 mV, -12.1 / -7.6
     - 42.6 mV, 21.9 / -7.6
   * - ss, 0 C, 0.01 V/ms
     - 32.4 mV
     - 27.4 mV, 1.0 / 1.2
     - 38.4 mV, 12.0 / 1.0
   * - sf, 0 C, 0.1 V/ms
     - 440 mV, 210 / 204
     - 122 mV, 125 / -29
     - 137 mV, 144 / -32
   * - ss, 0 C, 1 V/ms
     - no reassert
     - reasserts at 0.451 V
     - reasserts at 0.455 V

The same lumping still puts 24 to 28 um2 of each of five stack nodes' diffusion on a dummy in the well of the node above it (``g1``, ``g2a``, ``g2``, ``g4a`` and ``g4c``). Each is about 30 fF of junction across one unit's drop (about 50 mV), and the two nodes move together with the rail, so on a ramp it carries only C times the drop's change, well under 1 pA at 1 V/ms (estimate). It is left in place.

``va``'s load just below the trip on the signed-off netlist, code 100 at a 0.8 V rail (``make va_load``, extracted, fifth revision), in fF:

.. list-table::
   :header-rows: 1

   * - Contributor
     - tt, 27 C
     - ss, 0 C
     - sf, 27 C
   * - Magic's C to vss (MP1's wells and the bus)
     - 50.9
     - 50.9
     - 50.9
   * - dummies in ``va``'s well (the rest of vss's p+ diffusion, lumped on one of them)
     - 26.5
     - 28.2
     - 28.5
   * - MP1's drains
     - 14.0
     - 15.0
     - 15.1
   * - MN2's gate, to vss and to ``x`` and ``vb``
     - 7.6 and 10.6
     - 8.3 and 8.0
     - 7.3 and 12.0
   * - MH's gate, to vss and to ``h`` and ``x``
     - 6.7 and 12.8
     - 7.9 and 9.1
     - 6.1 and 15.0
   * - rising limiter, to its plate ``m``
     - 8.3
     - 7.6
     - 8.0
   * - wiring to the rail
     - 6.9
     - 6.9
     - 6.9
   * - all, of which to vss
     - 160.7, 108.0
     - 157.4, 111.8
     - 165.6, 109.5

Before the re-sizing ``va`` carried 236 fF at tt, 118 fF of it to vss, and 41 fF more to the falling limiter's plate. With the taps' junction it had carried about 200 fF more to vss.

Stage A's compensation was sized again on this netlist at the five corners and at the grid's cold, fast points, with 40 fF more from ``va`` to vss for the brown-out chain's planned MN2_2 and MH2 (6/1 um each). That load is the two gates' ac capacitance at the trip, 31.7 to 40.3 fF over tt, ss at 0 C, sf and fs (ac runs of the lone devices at their operating point), and it was added to copies of the netlist for these runs only. "By hand" below is the lag deck of ``make crossings`` run on such copies.

- **The rising compensation led at sf.** Without the junction the 0.4 pF rising MIM pushed more into ``va`` than its wells take at sf, and the monitor released 10.6 mV before its slow-ramp trigger (hysteresis 11.0 mV). With 0.25 pF and the 40 fF the sf hysteresis was 25.1 mV, and with 0.2 pF 30.1 mV (rise lag +4.4 mV), while ss_cold's rising lag went from 1.5 to 7.5 mV (by hand). The rising MIM is now 0.2 pF (10 x 10 um). Its limiter stays at 6 of MP1's 15 fingers, 0.4·I_A against the plan's guide of 0.3·I_A, because no point of the grid releases early with it (grid_early) and a smaller share only adds lag where the limiter binds, at slow PMOS and 0 C.
- **The falling limiter starved the cold, fast reassert.** With the 40 fF on ``va`` and 0.2 or 0.25 pF rising, ss and sf at 0 C on 1 V/ms no longer reasserted, with ``va`` still at 0.62 and 0.77 V as the falling rail passed 0.5 V (by hand). The falling mirror's limiter of 30 of MP1's fingers caps its current at 2·I_A, a few tens of picoamps there, against about S times 250 fF of well charge. A 15-finger limiter made sf at 0 C on 0.1 V/ms reassert 207 mV late instead of 36 mV. Without the limiter the copy sinks the MIM's share of S·C directly. It is off at DC, since its gate is at vss and ``f`` sits at vss, and off on a rising rail, where ``f`` sits above vss. Every point of the grid then reasserted, ss at 0 C on 1 V/ms at 0.429 V and sf at 0.638 V, and the CI corners did not move (by hand). The limiter and its 30 fingers of well on ``va`` are gone.
- **The falling MIM then overshot at sf.** With the limiter's well off ``va`` the 0.65 pF falling MIM led by 7.6 mV at sf, which left 20.6 mV of hysteresis without the 40 fF. 0.4 pF lagged by 6.9 mV but lost the reassert at ss and sf at 0 C on 1 V/ms with the 40 fF, and 0.5 pF lost it at sf (by hand). The falling MIM became 0.55 pF (16.5 x 16.5 um), and 0.70 pF in the fifth revision. The gate drag went from 0.42/4 to 0.42/3.5 um, sized by its W/L against the two 1/1 um diodes (its measured share is larger, Sizing), so that it carried about the current that it drew from 0.65 pF. With both at sf, 27 C on 0.1 V/ms the hysteresis was 26.1 mV without the 40 fF and 33.6 mV with it, and every cold, fast point reasserted both ways with nominal passives (by hand).
- **The falling-rail pull-down did nothing.** Without it no probed point moved by more than 5 mV of ``va`` (by hand at ss, 0 C on 1 V/ms). Its nodes were not probed. The third revision had already seen its sense PMOS fail to fire at sf, and a held copy of the rail one junction drop above a falling rail may not reach a standard PMOS's threshold at slow devices and 0 C (estimate). It is gone with its 10 x 10 um MIM.
- **Without the falling MIM** tt, fs and ss at 0 C on 1 V/ms and sf at 0 C on 0.1 V/ms lost the reassert (by hand, with the 0.4 pF rising MIM).
- **Without the gate drag** (final sizes, no added load) tt, ss and fs at 0 C on 1 V/ms lost the reassert, the falling lag at fs rose to 13.3 mV and the hysteresis at sf fell to 17.1 mV (by hand). The falling mirror and the gate drag stay.

- **The trigger sigma rose from 7.9 to 12.5 mV** (30 samples at tt, ramp, extracted, against 15 mV), and to 12.7 mV on a 0.001 V/ms ramp, so it is a DC figure. The third revision's netlist less the taps' junction gives 7.9 mV on that slow ramp. By-hand runs of the slow ramp with the same 12 seeds gave 6.9 mV on the third revision's netlist and 14.4 mV on this one, and 14.3 mV with the falling copy's drain taken off ``va``, so that copy is not the cause. The extracted devices differ only in the parts taken out, which carry no current at DC, and the draws fall on renumbered devices, so the two sets of samples are not the same draws. The cause is not traced. A sum from the device areas gives about 13 mV (MP1's 2.3 mV counting once for each of about five stack devices at code 100, the units' own and stage B's, estimate), which suggests that the earlier figure was the low one. The fifth revision's redraw renumbered the extracted devices again, and the same 30 seeds now give 9.2 mV (sign-off), so the figure moves by half with the draws and the sum above is the better guide.

Fifth revision: a fast power-down at low passives
-------------------------------------------------

- **The fast power-down lost its reassert at the kit's low passives.** At ss and sf, 0 C, on a rail falling at 1 V/ms, the monitor reasserted with nominal and high passives only. With res and cap low, ss straight after the rise and sf after 10 ms at 1.8 V never reasserted, with ``va`` at 0.405 and 0.476 V as the rail passed 0.5 V (crossings, power-down rows, on the fourth revision's netlist). The grid runs with nominal passives and each CI corner with its own, so slow PMOS had never met low passives.

  Cause: on such a fall only the falling mirror takes the stack's well charge out of ``va``, since MP1 carries tens of picoamps, and that current follows the capacitor corner while the wells' charge does not. Two things left it without margin. The copies conduct only once ``f`` is 0.2 to 0.3 V below vss, and the standard 1/1 um rising diode left ``f`` at 0.40 V after a 1 V/ms rise and at 0.16 V after a hold, so the first 0.4 to 0.7 V of the fall moved nothing out of ``va``. At 0 C on 1 V/ms ``va`` settles over several hundred millivolts of rail, so that travel counts there, while at 27 C on 0.1 V/ms it does not. Also, at ss and 0 C the cascode bias sags on the fast fall, the cascode passes only 1 to 25 pA, and the mirror runs on the gate drag's current (device currents by hand).

  Fix: the rising diode is an lvt 4/0.5 um NMOS, and the falling MIM went from 0.55 to 0.70 pF (18.5 x 18.5 um). ``f`` now sits at about 0.26 V after a 1 V/ms rise and near vss after a hold. The core area, DRC and LVS are unchanged. Runs on copies of the netlist (a power-down deck at low passives by hand, the ramp bench with the hold given, reassert levels for ss straight after the rise and sf after the hold):

  - Clamp and copy lvt, or standard at 4/1 um (``f`` at -0.19 to -0.24 V), with the gate drag at the same W/L share: sf reasserted at 0.65 to 0.79 V, but ss lost it. The drag's current fell from about 100 to 60 pA at the higher ``f``, the mirror gate lagged, the cascode bias collapsed with it and ``vb`` stayed low.
  - The lvt rising diode alone: 0.530 and 0.480 V, and 34.5 mV of hysteresis at sf (lag bench), because on a falling rail the diode at V_GS = 0 leaks part of the MIM's current past the copies at fast NMOS and 27 C. With the MIM a further 15% down, sf lost the reassert again. A 10/0.5 um diode leaked more at 0 C and gave 0.378 V for sf.
  - The lvt diode with 0.62 pF, drawn: 0.595 and 0.631 V (crossings), and 0.538 and 0.526 V with the MIM 10% under the low passives. With the brown-out chain's 40 fF on ``va`` (design review R31), sf after the hold lost the reassert at low passives (``va`` 0.451 V at a 0.5 V rail). 0.73 pF (19 x 19 um) brought the hysteresis at sf to 26.1 mV, and to 19.1 mV with high passives (lag bench).

  With 0.70 pF the four power-down rows reassert at 0.652 and 0.786 V (ss, straight after the rise and after the hold) and 0.796 and 0.703 V (sf), with ``va`` at 0.087 to 0.217 V as the rail passes 0.5 V (crossings). With the MIM 10% under the low passives they give 0.601, 0.739, 0.751 and 0.639 V, and at low passives with 40 fF more on ``va`` 0.605, 0.719, 0.737 and 0.585 V (by hand on copies of the netlist). Both together lose sf after the hold (by hand, on the 0.62 pF draft with its MIM set to 18.5 um), so the brown-out chain must take its gate load on ``va`` at or under the planned 40 fF. The hysteresis at sf, 27 C on 0.1 V/ms is 28.5 mV (crossings), 21.1 mV with high passives and 34.8 mV with low ones, and 35.6 mV with the 40 fF (lag bench by hand). In the sign-off every row holds at the five corners, with hysteresis of 28.5 to 43.6 mV, rising lags of 0.2 to 9.9 mV and falling lags of -0.2 to 7.2 mV, against 26.1 to 44.3, -0.1 to 9.7 and -2.1 to 7.7 mV before (clean-clone sign-offs of both revisions on the same machine).

- **The falling edges now lead at slow PMOS off the CI ramps.** The mirror that the fast power-down at low passives needs sinks more than the wells give where I_A is larger against S: the falling edge leads by 27.5 mV at ss, 0 C on 0.1 V/ms, by 26.0 mV at ss, 27 C on 1 V/ms, and by 59.6 and 66.8 mV at sf, 0 C on 0.1 V/ms and 27 C on 1 V/ms (crossings, where they had led by 9.6, 1.4, 14.2 and 6.5 mV). A leading falling edge asserts the reset early, the safe side. At 0 C on 1 V/ms, where the lags are recorded only, the reassert levels with nominal passives are now 0.813 V at tt, 0.722 V at ss, 0.740 V at ff, 0.838 V at sf and 0.713 V at fs (0.737, 0.444, 0.725, 0.638 and 0.538 V before), so on that ramp at tt the reassert comes 4.6 mV under the trigger, which itself lags 80 mV. Every one of these pairings already missed a lag row and stays listed in signoff/pending with its new figures.

The cold, fast ramp: hysteresis and the untrimmed shift
--------------------------------------------------------

- **At 0 C on 1 V/ms the hysteresis and the shift to 0 C miss, and no run judged them.** The crossings recorded the hysteresis at 0 C on 1 V/ms without judging it, and the shift row was computed only on each CI corner's own ramp. Judged now, with the shift taken at each process and slope, the crossings give 4.6 mV at tt, 322.7 mV at ss, 387.3 mV at sf and 162.2 mV at fs (ff 49.4 mV), and shifts to 0 C of +223.9 mV at ss and +286.1 mV at sf on 1 V/ms. On the ramp bench straight back down, each process at its CI corner's passives, the figures are -11.5, 291.1, 379.2, 173.1 and 58.7 mV at tt, ss, sf, fs and ff, and 60.8, 95.7 and 77.7 mV at tt, sf and fs at 27 C (crossings). Every other shift lies between -70.0 and +144.6 mV.

  Cause, from node voltages on the ramp bench at 1 and 0.01 V/ms (by hand): at ss and sf ``va`` trails its slow-ramp level by 190 to 230 mV at a 0.7 to 0.9 V rail. I_A is a few tens of picoamps there against about S times 250 fF of stack well charge, and the rising compensation can never push more than I_A into ``va`` without a release that rides up with the rail. At fs the mirror's gate trails the rail at a V_SG of about 0.11 V on the rise, so stage B trips late. At tt the falling edge leads by 101.5 mV, because the gate drag, sized for ss at low passives, holds the mirror's V_SG at 0.32 V against 0.26 V on the slow ramp.

  Four attempts on copies of the signed-off netlist, ramp bench straight back down at 0 C on 1 V/ms, hysteresis at tt, ss, ff, sf and fs (by hand, against -11.5, 291.1, 58.7, 379.2 and 173.1 mV):

  - The rising limiter at 10 of MP1's 15 fingers (0.67·I_A) with a 0.4 pF rising MIM: -27.9, 283.5, 56.3, 374.0 and 172.5 mV. The limiter is not what holds ``va`` back at ss.
  - Stage A's fingers at L = 0.35 um, a denser leaker: 2.7, 133.1, 75.4, 56.5 and 235.1 mV, but the monitor drew 187 nA at tt, 27 C and 1.8 V against 14.7 nA (the row is 20 nA). Brought back under the current row by fewer fingers, the units would keep about a tenth of their gate area, and stage A's share of the trigger sigma would grow about three times (estimate).
  - Stage B's mirror at K = 7: -6.5, 293.6, 52.5, 377.9 and 169.3 mV.
  - The gate drag at half its current (L = 7 um): 63.1, 416.5, 83.3, 352.1 and 324.7 mV, and the fast power-down at ss with low passives reasserted only at 0.491 V (0.652 V with the drag as drawn). The drag moves tt and ff together, tt by about three times as much, so no drag puts both inside 20 to 60 mV.

  None was kept. The ss and sf cases need about ten times the I_A at the same well charge, which the 20 nA row does not allow, and the falling edge at tt and the fast power-down at ss pull the drag in opposite directions. The misses stay listed in signoff/pending with these figures.

Open failures
-------------

- **Lags off the CI ramps at slow and skewed devices.** The crossings (doc/crossings.rst) judge the hysteresis at all 45 pairings and the lags at 40 with nominal passives, and 16 pairings miss one of them, four of them at 0 C on 1 V/ms (above). At slow PMOS the rising edge lags and the falling edge leads. The worst are sf at 0 C on 0.1 V/ms and at 27 C on 1 V/ms (rising lags of 125 and 131 mV, falling leads of 60 and 67 mV, hysteresis of 91 and 92 mV) and ss at 0 C on 0.1 V/ms and at 27 C on 1 V/ms (34 and 40 mV rising, 28 and 26 mV leading). There I_A is a few tens of picoamps, the rising limiter caps the compensation at 0.4·I_A while a larger rising limiter lets ``va`` ride up with a fast rail at sf, and the falling mirror, sized for the fast power-down at low passives, sinks more than the wells give. The other misses are lags of 10.1 to 34 mV at tt, ss at 70 C, ff and fs. Function holds at every pairing and at the four power-downs with low passives, and no release comes early. Each miss is listed in signoff/pending.
- **The hysteresis at sf is 28.5 mV** on the signed-off netlist (sign-off), inside the row's 20 to 60 mV but short of the 30 mV aim, and 21.1 mV with high passives (lag bench by hand). It is 35.6 mV with the brown-out chain's 40 fF on ``va``, for which the falling MIM was sized (by hand, fifth revision). The falling MIM trades the two: each 10% more takes about 3 mV off it.
- **Two rows sit within one bench sample of their limits.** The rising lag at fs is 9.95 mV against 10 mV, and the largest trim step at tt is 50.0 mV against 50 mV (sign-off). A trigger is read on a rail sampled every 0.5 mV, and the fifth revision moved the slow ramp's trigger at fs by 0.22 mV and the trigger of code 100 at tt by 0.38 mV against the fourth (9.73 and 49.62 mV there, both sign-offs on the same machine), less than one sample, with every other code's trigger unchanged. The rising lag at fs is stage B's: vb's charge against K·I_L at weak NMOS (design review R21). The largest step is the one from code 100 to 101, one unit plus the residual drops of the switches that change.
- **Temperature stretch.** The untrimmed shift to 70 C is +103.5 to +138.0 mV over the five corners against the stretch row's 80 mV (sign-off). The shift to 0 C now meets its stretch row (-56.6 to +63.0 mV), since sf at 0 C no longer lags 200 mV. The trigger is nearly proportional to absolute temperature. A kit junction diode in the fixed segment was worked by hand from its model card: at 400 um2 it drops about 0.44 V at 2.3 nA, with about -2.5 mV/K, which puts code 100 near 1.18 V, beyond the trim's reach. A diode-connected lvt PMOS at L = 2 um would need about 270 fingers. Neither was kept.
- **Leaker DIBL.** I(1.8 V)/I(trip) is 1.02 for MN1 (cascoded), 1.35 for the ready leaker, 1.48 to 1.69 for MP1 and 2.55 for MP5, against 1.5 (block runs of the first stage A, not run again on the 0.5 um fingers). A longer MP1 raised the lag at ss_cold, because the capacitor's correction comes from MP1's drain conductance. MP5 at 4/1 um gave 1.72 but raised the finisher's share over 0.1. The supply current row is met at 14.7 nA (sign-off).
- **The finisher leaks 0.24 of MP5's current at ss and 0 C** with its gate at the released ``vb`` (block, restoring_detector), against 0.1. It is 0.03 at tt and 0.008 at ff and 70 C. MP6 is far stronger than both there, so C still holds high.
