Design notes
============

These notes keep each design failure met while sizing the rail monitor, with its cause and fix, and the failures that are still open. Figures are from the schematic. "Sim all" names the run ``signoff sim signoff/rail_monitor.toml ramp ripple current trim tempco switch_drop``, "block" names ``make blocks`` (tt, 27 C), and device figures come from ``make tables`` (doc/tables/).

Sizing
------

The kit's standard and high-Vt devices leak femtoamps at V_GS = 0 (doc/tables/tt_27.txt: pfet_01v8 at L = 1 um leaks 1e-15 A a square). Only pfet_01v8_lvt leaks usefully, about 1.2e-11 A a square at L = 1 um and 27 C, and nfet_01v8_lvt leaks about 1 pA for each um of width. So every PMOS leaker, stack unit, MP2 and trim switch is pfet_01v8_lvt, and MN1 is nfet_01v8_lvt.

Stage A is built from one finger, 2.9 x 0.7 um, so the units, the fixed segment and MP1 track over corners. A unit is 26 fingers and MP1 is 28, which makes the unit drop 43.7 mV at 2.2 nA (block, stack_detector). V_B rises about 0.08 V for each volt of rail, so each trigger step is about 1.08 units, and the whole-circuit steps are 46.2 to 48.3 mV (sim all, trim at tt). The fixed segment is 7 fingers. One finger less raises the trigger by about 4 mV, which is the centring knob.

Stage B has MN1 at 160/0.15 um in 16 fingers (24 um2) and MN2, MN3 at 8/1 um. MH is 9.2/1 um, 1.15 times MN2, so k = 2.15 and the DC hysteresis is 29.3 mV at tt (block, n_detector). The deep n-well is tied to vrail, which puts the p-well junction (about 71 fF) between vb and vrail.

The supply current row is judged at tt and 27 C only, where the monitor draws 6.3 nA at most (sim all). The same bench at the other corners (``signoff sim signoff/rail_monitor.toml current --corner ss_cold,ff_hot``) gives 0.11 nA at ss_cold and 469 nA at ff_hot, because every leaker is an lvt device whose leakage rises about 85 times from tt 27 C to ff 70 C. The chip's budget must allow for the hot, fast corner.

Failures met and fixed
----------------------

- **The first stack was too weak.** Wide L = 1 um devices leak only about 2.7 pA a square, so I_A was 235 pA and the unit drop 52 to 58 mV. Narrow 2.9 x 0.7 um fingers leak about 4.5 times more for each um2 of gate. Stage A now runs at 2.2 nA at the trip.
- **nf hid most of the leakage.** The kit's models bin on the total width, so a 28-finger device written with nf simulates as one wide device with a fifth of the leakage. The fingers are written as separate devices with ``m`` and ``mult`` on the kit device, so each keeps the mismatch of its whole gate area.
- **gmin distorted the cold corners.** ngspice's default gmin of 1 pS across every junction adds a picoamp a volt, which raised MP1's current by about 15 pA at ss and 0 C (40%) and ΔV_A by 58 mV. Every simulation now runs with ``gmin=1e-15``, set in the sign-off configuration and in ``scripts/block_sim.py``. The whole circuit converges with it.
- **Trigger steps ran 53 to 54 mV with a 48.7 mV unit.** V_B rises with the rail (MN1 at L = 0.15 um, and MP1's own DIBL), so each step is longer than one unit. The unit was cut to 43.7 mV.
- **Code 000 drew 4.39 nA in stage A at a 1.8 V rail.** MP1 sees 1.73 V there. MP1 went from 31 to 28 fingers.
- **vb lagged the rail at start-up.** The first cut hung the p-well load from vb to vss, so on a 1 V/ms ramp at tt ``rst_n`` released falsely between a 0.3 and a 0.63 V rail. Drawn as the p-well to deep-n-well junction from vb to vrail, it holds vb with the rail, and ``vc`` stays below 2 mV up to the release at ff at 0 and 70 C on 1 V/ms.
- **The DC hysteresis collapsed in a closed-loop DC sweep.** ngspice solves onto the low branch at the jump. The block bench takes the two thresholds from open-loop copies with the switch held off and on.
- **The finisher set most of the V_B mismatch.** A minimum-size finisher (0.42/0.15 um) gave 6.6 mV of V_B sigma. At 0.42/2 um, with MP6 at 0.84/2 um, it is 3.5 mV.
- **rst_n sat half released at a 0.25 to 0.3 V rail at ff and 70 C.** In the buffer's second inverter the lvt PMOS at V_SG = 0 leaked as much as the standard NMOS pulled at V_GS = rail. The second inverter now has an lvt NMOS (1/0.5 um) and a long narrow lvt PMOS (1/2 um), and function is met at every corner (sim all).
- **The supply current rang.** With trapezoidal integration the probe current swung from -0.4 to +2 nA around a 0.85 nA mean on the rising ramp. Every bench runs with ``method=gear``.

Open failures
-------------

- **Hysteresis on the ramp.** The DC hysteresis is 29 mV at tt, but the row reads 115 mV at tt and 241 mV at ss_cold (sim all). ff_hot gives 50.5 mV. The excess is the lag of vb, about 39 mV an edge at tt for stages B and C alone (block, n_detector). vb must move about 0.2 to 0.3 V before C switches, and only MN1's current less MN2's can move it. That current grows from zero as the rail moves on, so the lag is about sqrt(4 n V_T S Q / I_B), with Q the charge on vb. MN1 leaks about 2 pA for each fF of its own p-well at tt and about 35 times less at ss and 0 C, so resizing MN1 does not change the ratio. Three recorded attempts, with the ramp hysteresis of B and C alone at tt:

  - MN1 at L = 0.35 um, W = 120 um: 220 mV.
  - MN1 at L = 0.15 um, W = 80 to 120 um with wide fingers: 112 to 114 mV.
  - MN1 at L = 0.15 um, W = 160 um: 107 mV (kept).

  Moving C's threshold or changing the finisher changed the total lag by less than 10%. A pull-up with far more current for each fF on vb is needed, which changes stage B and goes to a design review first. One candidate was tried in a block run: a pfet_01v8_lvt leaker (1/0.5 um, gate and body on vrail) in place of MN1 gave 51 mV at tt and 40 mV at ff_hot, but 206 mV at ss_cold, and V_B then spread from 0.20 to 0.70 V over the corners. It is not a fix by itself.
- **Stage C follows B by 19 mV on the falling edge** at tt (block, n_detector), against 5 mV in the plan. vb has to rise from its released level to C's threshold, at 0.59 of the rail, on the same small current.
- **No reassert at ss and 0 C on 1 V/ms** (a crossing outside CI, block runs). The p-well coupling drags vb below ground as the rail falls, because C_pwell times the slope (about 70 pA) is ten times I_B, and va cannot follow the falling rail against 25 pA of leakage. Tying the deep n-well to vb instead brings back the false release at start-up.
- **Stage A lag** is 7.8 mV an edge at ss_cold and 6.2 mV at ff and 0 C on 1 V/ms (block, stack_detector, code 100), against 5 mV. About 700 fF of weighted well load sits under the stack, and the 4 nA budget at 1.8 V holds I_A to 2.2 nA at the trip.
- **Leaker DIBL.** I(1.8 V)/I(trip) is 1.6 for MP1 (block) and about 7 for MN1, against 1.5. Longer leakers cost gate area and lag. The supply current is still 6.3 nA (sim all).
- **The finisher leaks 0.18 of MP5's current** with its gate at the released vb (block, restoring_detector), against 0.1. MP6 is nanoamps strong at that point, so C holds high.
